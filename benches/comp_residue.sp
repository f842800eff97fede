* comp_residue: chopped time-offset residue of one tdc_comparator
.option method=gear reltol=1e-4

.param skew=0
.param chopv=0
.param tedge=150p

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* phase buffers
vsa sa 0 pulse(0 {vdd} {tedge} 62.5p 62.5p 2n 4n)
rsa sa ba 50
vsb sb 0 pulse({vdd} 0 {tedge} 62.5p 62.5p 2n 4n)
rsb sb bb 50
xa1 ma ba vdda 0 vdda 0 bench_inverter
xa2 pha ma vdda 0 vdda 0 bench_inverter_out
xb1 mb bb vdda 0 vdda 0 bench_inverter
xb2 phb mb vdda 0 vdda 0 bench_inverter_out
* phase routes, as on the chip (design/phase_routes.py)
xwa pha 0 cparasitic c=4f
xwb phb 0 cparasitic c=4f

* strobe through a kit buffer
vss1 sst 0 pulse(0 {vdd} {tedge+skew} 62.5p 62.5p 2n 4n)
rss sst bst 50
xsb strobe bst vdda 0 sg13g2_buf_4
xws strobe 0 cparasitic c=3f

* chop state
vch sch 0 {chopv*vdd}
rch sch bch 50
xc1 chop_b bch vdda 0 sg13g2_inv_1
xc2 chop chop_b vdda 0 sg13g2_inv_1

* device under test and its neighbour on the same phases
xdut vdda 0 pha phb chop chop_b strobe q tdc_comparator
xload vdda 0 phb pha chop chop_b strobe qload tdc_comparator
xq qbuf q vddd 0 sg13g2_buf_1
xql qlbuf qload vddd 0 sg13g2_buf_1

.ic v(q)=0 v(qload)=0

.subckt bench_inverter y a vdd vss vb vs
xn y a vss vs sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vb sg13_lv_pmos w=1u l=0.13u
.ends
.subckt bench_inverter_out y a vdd vss vb vs
xn y a vss vs sg13_lv_nmos w=1u l=0.13u
xp y a vdd vb sg13_lv_pmos w=2u l=0.13u
.ends

.control
set num_threads=1

* Each transient makes a new plot, so the search state is kept in shell
* variables, which survive it, and not in vectors.
* Illinois secant on outp minus outn at tdecide after the strobe. The output
* saturates a few ps from the threshold, so the secant keeps a bracket.
set tdecide = 350e-12
set lower = -120e-12
set upper = 40e-12
foreach chopstate 0 1
  alterparam chopv = $chopstate
  if $chopstate = 1
    let bound = ($root0) - 15e-12
    set lower = "$&bound"
    let bound = ($root0) + 15e-12
    set upper = "$&bound"
  end
  set k = 0
  set done = 0
  while $done = 0
    if $k = 0
      let s = $lower
    else
      if $k = 1
        let s = $upper
      else
        let s = (($a)*($fb) - ($b)*($fa))/(($fb) - ($fa))
      end
    end
    set s = "$&s"
    alterparam skew = $s
    reset
    * 150e-12 is tedge
    let stop = 150e-12 + ($s) + 250e-12 + $tdecide
    * 2 ps maximum step: 30% faster than 1 ps; ss_cold seed 3 run both ways moved 0.03 ps, and
    * the 30-seed sigma at ss_cold went from 2.1267 to 2.1263 ps (signoff sim, schematic)
    tran 1p $&stop 0 2p
    let f = 10
    let tcross = 0
    let tstrobe = 0
    meas tran supply find v(vdda) at=1p
    let half = supply/2
    meas tran tcross when v(pha)=v(phb)
    meas tran tstrobe when v(strobe)=$&half rise=1
    let tev = tstrobe + $tdecide
    let vdiff = v(xdut.outp)-v(xdut.outn)
    meas tran f find vdiff at=$&tev
    if f = 10
      echo "comp_residue: differential output not measured"
      quit 1
    end
    if tcross = 0
      echo "comp_residue: inputs never cross"
      quit 1
    end
    set f = "$&f"
    if $k = 0
      set a = $s
      set fa = $f
    else
      if $k = 1
        set b = $s
        set fb = $f
        if ($fa)*($fb) > 0
          echo "comp_residue: decision not bracketed at chop $chopstate"
          quit 1
        end
      else
        if ($f)*($fb) < 0
          set a = $b
          set fa = $fb
        else
          let half_fa = ($fa)/2
          set fa = "$&half_fa"
        end
        set b = $s
        set fb = $f
        if abs(($b) - ($a)) < 0.05e-12
          set done = 1
        end
        * an exact zero leaves the bracket open on one side
        if abs($f) < 1e-6
          set done = 1
        end
      end
    end
    let next = $k + 1
    set k = "$&next"
    if $k > 24
      echo "comp_residue: secant did not converge at chop $chopstate"
      quit 1
    end
  end
  set root$chopstate = $s
  let offset = tstrobe - tcross
  set offset$chopstate = "$&offset"
  echo "comp_residue: chop $chopstate converged in $k transients"
end

let residue = 1e12*(($offset0) + ($offset1))/2
let offset_low = 1e12*($offset0)
let offset_high = 1e12*($offset1)
echo "residue_ps = $&residue"
echo "offset_ps = $&offset_low"
echo "offset_swapped_ps = $&offset_high"
.endc
.end
