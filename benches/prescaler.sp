* prescaler: d_p and division of tdc_prescaler
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock through a phase buffer
.param thigh=218.75p
vclk sclk 0 pulse(0 {vdd} 200p 31.25p 31.25p {thigh} 500p)
rclk sclk bclk 50
xc1 mclk bclk vdda 0 vdda 0 bench_inverter
xc2 clk mclk vdda 0 vdda 0 bench_inverter_out
xwc clk 0 cparasitic c=3f

* enable partway, between clock edges
ven sen 0 pulse(0 {vdd} 1.33n 62.5p 62.5p 10n 20n)
ren sen en 50
xwe en 0 cparasitic c=3f

xdut vdda 0 clk en p p_b tdc_prescaler
xl1 pl1 p vddd 0 sg13g2_buf_2
xl2 pl2 p vddd 0 sg13g2_buf_2
xl3 pl3 p_b vddd 0 sg13g2_buf_2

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
tran 1p 5.5n

meas tran supply find v(vdda) at=10p
let half = supply/2
meas tran tenable when v(en)=$&half rise=1
meas tran pbefore max v(p) from=0 to=$&tenable

* first clock rise after enable
set first = 0
set k = 1
while $first = 0
  meas tran tclk when v(clk)=$&half rise=$k
  if tclk > tenable
    set first = $k
  end
  let next = $k + 1
  set k = "$&next"
  if $k > 12
    echo "prescaler: no clock edge after enable"
    quit 1
  end
end

* one p edge in every clock period after enable
let worst = 0
let ok = 1
if pbefore > half
  let ok = 0
end
set j = 0
while $j < 6
  let edge = $first + $j
  set edge = "$&edge"
  let after = $first + $j + 1
  set after = "$&after"
  meas tran tstart when v(clk)=$&half rise=$edge
  meas tran tnext when v(clk)=$&half rise=$after
  let count = floor($j/2) + 1
  set count = "$&count"
  let tedge = 0
  if $j % 2 = 0
    meas tran tedge when v(p)=$&half rise=$count
  else
    meas tran tedge when v(p)=$&half fall=$count
  end
  let delay = tedge - tstart
  if delay <= 0
    let ok = 0
  end
  if tedge >= tnext
    let ok = 0
  end
  if delay > worst
    let worst = delay
  end
  let next = $j + 1
  set j = "$&next"
end

let d_p = worst*1e12
echo "d_p_ps = $&d_p"
echo "divide_ok = $&ok"
.endc
.end
