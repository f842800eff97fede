edge gate: enable, strobe and sample delays
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* START at 1.5 ns leaves the gate's dead time after the STOP pulse at 0.3 ns behind it
.param tstart=1.5n stop_offset=0 itrim=20u
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias for the starved delays, at the trimmed ITRIM that benches/blocks.toml gives each corner
iit vdda itrim {itrim}
xbias vdda 0 itrim vbn vbp tdc_bias
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+62.5p} {vdd})
rstart start_src start 50
vstop stop_src 0 pwl(0 0 0.3n 0 0.3625n {vdd} 0.5n {vdd} 0.5625n 0 {tstart+stop_offset} 0 {tstart+stop_offset+62.5p} {vdd} 3n {vdd} 3.0625n 0 3.5n 0 3.5625n {vdd})
rstop stop_src stop 50
vrst rst 0 pwl(0 0 0.2n 0 0.2625n {vddd})
vre re 0 0
vdone done 0 0
xdut vdda vddd 0 vbn vbp start stop rst re done en en_b strobe s0 s1 s2 tdc_edge_gate
* loads: ring enable, eight strobes, logic buffers
xlen en_l en vdda 0 sg13g2_inv_4
xlenb enb_l en_b vdda 0 sg13g2_inv_4
xls0 l0 s0 vddd 0 sg13g2_buf_1
xls1 l1 s1 vddd 0 sg13g2_buf_1
xls2 l2 s2 vddd 0 sg13g2_buf_1
cstrobe strobe 0 30f
.option method=gear reltol=1e-4
.control
save v(vdda) v(vddd) v(start) v(stop) v(en) v(strobe) v(s0) v(s1) v(s2) v(xdut.p_rep)
tran 2p 4n
let ha = v(vdda)[0]/2
let hd = v(vddd)[0]/2
meas tran en_delay trig v(start) val=$&ha rise=1 targ v(en) val=$&ha rise=1
meas tran strobe_delay trig v(stop) val=$&ha rise=2 targ v(strobe) val=$&ha rise=1
meas tran t1 trig v(s0) val=$&ha rise=1 targ v(s1) val=$&ha rise=1
meas tran t2 trig v(s0) val=$&ha rise=1 targ v(s2) val=$&hd rise=1
meas tran dp trig v(s0) val=$&ha rise=1 targ v(xdut.p_rep) val=$&ha rise=1
meas tran strobe_late find v(strobe) at=3.9n
let en_delay_ps = en_delay*1e12
let strobe_delay_ps = strobe_delay*1e12
let t1_ps = t1*1e12
let t2_ps = t2*1e12
let dp_ps = dp*1e12
let x1_ps = (t1 - dp)*1e12
let strobe_held = strobe_late/(2*ha)
echo "en_delay_ps = $&en_delay_ps"
echo "strobe_delay_ps = $&strobe_delay_ps"
echo "t1_ps = $&t1_ps"
echo "t2_ps = $&t2_ps"
echo "replica_dp_ps = $&dp_ps"
echo "x1_ps = $&x1_ps"
echo "strobe_held = $&strobe_held"

* STOP before and after START, each case its own transient that ends before STOP falls
foreach early 300 150 100 30 20 10
  alterparam stop_offset = -{$early}p
  reset
  tran 2p 2.95n
  let fired = vecmax(v(strobe)) gt v(vdda)[0]/2
  echo "fired_before_{$early}ps = $&fired"
end
foreach late 10 30
  alterparam stop_offset = {$late}p
  reset
  tran 2p 2.95n
  let fired = vecmax(v(strobe)) gt v(vdda)[0]/2
  echo "fired_after_{$late}ps = $&fired"
end
.endc
.end
