* valid_order: the SR outputs reach their new level before VALID crosses mid-supply

* decisions 0, 1, 0: the input steps during each reset; 10 fF on every output for the register's inputs.
* The first decision starts from the DC point, where TAIL has run down as after a long sampling phase; it
* takes up to 12.3 ns at ss_cold on the extracted cell, so each evaluate phase is 20 ns.
Xdut inp inn clk en outp outn valid vdd 0 comparator
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 0.1n 0.1n 20n 30n)
Vinp inp 0 pwl(0 1.235 26n 1.235 26.1n 1.245 56n 1.245 56.1n 1.235)
Vinn inn 0 1.24
Cp outp 0 10f
Cn outn 0 10f
Cv valid 0 10f

.control
tran 20p 84n
let vdd = v(vdd)[0]
let high = 0.9 * vdd
let low = 0.1 * vdd
let mid = 0.5 * vdd

* each decision must be the intended one, and VALID must be low before each strobe
meas tran first_p find v(outp) at=21.5n
meas tran second_p find v(outp) at=51.5n
meas tran third_p find v(outp) at=81.5n
meas tran valid_reset1 find v(valid) at=31.5n
meas tran valid_reset2 find v(valid) at=61.5n
let order = 1
if first_p > low or second_p < high or third_p > low
  echo "valid_order: the decisions are not 0, 1, 0, so no margin is measured"
  let order = 0
end
if valid_reset1 > low or valid_reset2 > low
  echo "valid_order: VALID does not fall during reset, so no margin is measured"
  let order = 0
end

if order > 0
  * 0 to 1: OUTP rises and OUTN falls before VALID rises
  meas tran rise_p when v(outp)=high rise=1 from=32n to=52n
  meas tran fall_n when v(outn)=low fall=1 from=32n to=52n
  meas tran valid_up when v(valid)=mid rise=1 from=32n to=52n
  * 1 to 0: OUTN rises and OUTP falls
  meas tran fall_p when v(outp)=low fall=1 from=62n to=82n
  meas tran rise_n when v(outn)=high rise=1 from=62n to=82n
  meas tran valid_down when v(valid)=mid rise=1 from=62n to=82n

  let settled = rise_p
  if fall_n > settled
    let settled = fall_n
  end
  let up = (valid_up - settled) * 1e12
  let settled = fall_p
  if rise_n > settled
    let settled = rise_n
  end
  let down = (valid_down - settled) * 1e12
  let worst = up
  if down < worst
    let worst = down
  end
  echo "margin_up_ps = $&up"
  echo "margin_down_ps = $&down"
  echo "margin_ps = $&worst"
end
.endc
.end
