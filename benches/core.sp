* PRODAZ comparator core testbench

.include $ROOT/spice/core.spice

.option method=gear reltol=1e-4

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias vbias 0 {vdd}
ibias vbias ibias 10u
rbias vbias ibias 10meg

* Threshold and signal, one pair of levels a 10 ns cycle, through their source resistances
vth thsrc 0 pwl(0 0.8 10.8n 0.8 10.85n 0.8 20.8n 0.8 20.85n 0.8 30.8n 0.8 30.85n 0.8
+ 40.8n 0.8 40.85n 0.8 50.8n 0.8 50.85n 0.8 60.8n 0.8 60.85n 0.735 70.8n 0.735 70.85n 0.735
+ 80.8n 0.735 80.85n 0.9975 90.8n 0.9975 90.85n 0.735 100.8n 0.735 100.85n 0.735 110.8n 0.735 110.85n 0.735
+ 120.8n 0.735 120.85n 0.735 130.8n 0.735 130.85n 0.735 140.8n 0.735 140.85n 0.9975 150.8n 0.9975 150.85n 0.9975
+ 160.8n 0.9975 160.85n 0.9975 170.8n 0.9975 170.85n 0.9975 180.8n 0.9975 180.85n 0.9975)
vsig sigsrc 0 pwl(0 0.805 10.8n 0.805 10.85n 0.805 20.8n 0.805 20.85n 0.795 30.8n 0.795 30.85n 0.800875
+ 40.8n 0.800875 40.85n 0.799125 50.8n 0.799125 50.85n 0.800875 60.8n 0.800875 60.85n 0 70.8n 0 70.85n 1.155
+ 80.8n 1.155 80.85n 0 90.8n 0 90.85n 0.74 100.8n 0.74 100.85n 0.74 110.8n 0.74 110.85n 0.73
+ 120.8n 0.73 120.85n 0.735875 130.8n 0.735875 130.85n 0.734125 140.8n 0.734125 140.85n 1.0025 150.8n 1.0025 150.85n 1.0025
+ 160.8n 1.0025 160.85n 0.9925 170.8n 0.9925 170.85n 0.998375 180.8n 0.998375 180.85n 0.996625)
xrth thsrc vth 0 rppd w=1u l=11.34u b=0 m=1
xrsig sigsrc vsig 0 rppd w=1u l=7.47u b=0 m=1

* Phases from the sequencer, 50 ps edges through 1 kOhm
vfb fbsrc 0 pulse(0 {vddd} 0.975n 50p 50p 3.70n 10n)
vfix fixsrc 0 0
vaza azasrc 0 pulse(0 {vddd} 0.975n 50p 50p 4.95n 10n)
vcmp cmpsrc 0 pulse(0 {vddd} 7.225n 50p 50p 2.45n 10n)
vrst rstsrc 0 pulse(0 {vddd} 0.975n 50p 50p 7.45n 10n)
rfb fbsrc fb_i 1k
rfix fixsrc fix_i 1k
raza azasrc aza_i 1k
rcmp cmpsrc cmp_i 1k
rrst rstsrc rst_i 1k

* Core under test, DEC loaded by the sequencer's flop
xcore vth vsig ibias fb_i fix_i aza_i cmp_i rst_i dec vdda vddd 0 core
cdec dec 0 5f

.save v(vdda) v(vddd) v(dec) v(xcore.cmp) v(xcore.cmpb) v(xcore.xlatch.reset) v(xcore.xlatch.reset_b) v(xcore.gp) v(xcore.gn) v(xcore.op) v(xcore.on) v(xcore.bp) v(xcore.bn)
+ i(vdda) i(vddd) i(vbias)

.control
set num_threads=1
tran 5p 191n
echo "core: transient done"

* Expected decisions, and cycles left out after a code or deep-overdrive step
compose expected values 0 0 1 0 1 0 1 0 1 0 0 1 0 1 1 0 1 0 1
compose counted values 0 1 1 1 1 1 1 1 1 0 1 1 1 1 0 1 1 1 1
meas tran supply find v(vdda) at=1n
let half = supply/2
let wrong = 0
let correct = vector(19)
let index = 0
while index lt 19
  let strobe = 1n + index*10n + 8.75n
  meas tran level find v(dec) at=$&strobe
  let got = level gt half
  let want = expected[index]
  if got eq want
    let correct[index] = 1
  else
    let correct[index] = 0
  end
  if counted[index] gt 0
    if got ne want
      let wrong = wrong + 1
      echo "core: cycle $&index decided $&got, expected $&want"
    end
  end
  let index = index + 1
end
echo "wrong_decisions = $&wrong"

* Preamp gain and alpha from the +5 mV and -5 mV cycles
let gate = v(xcore.gp) - v(xcore.gn)
let out = v(xcore.op) - v(xcore.on)
let plate = v(xcore.bp) - v(xcore.bn)
meas tran gate_a find gate at=18.45n
meas tran gate_b find gate at=28.45n
meas tran gate_a0 find gate at=17.2n
meas tran gate_b0 find gate at=27.2n
meas tran out_a find out at=18.45n
meas tran out_b find out at=28.45n
meas tran plate_a find plate at=18.45n
meas tran plate_b find plate at=28.45n
meas tran plate_a0 find plate at=17.2n
meas tran plate_b0 find plate at=27.2n
let gain = (out_a - out_b)/(gate_a - gate_b)
let alpha = ((gate_a - gate_a0) - (gate_b - gate_b0))/((plate_a - plate_a0) - (plate_b - plate_b0))
echo "preamp_gain = $&gain"
echo "alpha = $&alpha"

* Highest gate voltage, deep overdrive included
meas tran gp_max max v(xcore.gp) from=10n to=191n
meas tran gn_max max v(xcore.gn) from=10n to=191n
let gate_max = gp_max
if gn_max gt gp_max
  let gate_max = gn_max
end
echo "gate_max_v = $&gate_max"

* Decision time at 1 mV beyond the threshold, from the start of compare to DEC at half supply
* Measure only cycles that toggled DEC, because a failed measure keeps its old value.
let decision = 0
foreach cycle 4 5 13 12 18 17
  let previous = $cycle - 1
  if correct[$cycle] + correct[previous] eq 2
    let start = 1n + $cycle*10n + 6.25n
    meas tran crossing when v(dec)=$&half cross=1 td=$&start
    let elapsed = (crossing - start)*1e9
    echo "core: cycle $cycle decided in $&elapsed ns"
    if elapsed gt decision
      let decision = elapsed
    end
  else
    echo "core: cycle $cycle left out of the decision time"
  end
end
echo "decision_ns = $&decision"

* Driver delay and skew of the compare and reset edges
meas tran cmp_on when v(xcore.cmp)=$&half rise=1 td=17n
meas tran cmpb_on when v(xcore.cmpb)=$&half fall=1 td=17n
meas tran rst_off when v(xcore.xlatch.reset)=$&half fall=1 td=18n
meas tran rstb_off when v(xcore.xlatch.reset_b)=$&half rise=1 td=18n
let low = supply*0.1
let high = supply*0.9
meas tran cmp_edge trig v(xcore.cmp) val=$&low rise=1 td=17n targ v(xcore.cmp) val=$&high rise=1 td=17n
let driver_delay = (cmp_on - 17.25n)*1e12
let compare_skew = abs(cmp_on - cmpb_on)*1e12
let reset_skew = abs(rst_off - rstb_off)*1e12
let edge = cmp_edge*1e12
echo "driver_delay_ps = $&driver_delay"
echo "driver_skew_ps = $&compare_skew"
echo "reset_skew_ps = $&reset_skew"
echo "driver_edge_ps = $&edge"

* Supply power over the counted cycles, bias current included
meas tran ia avg i(vdda) from=11n to=191n
meas tran id avg i(vddd) from=11n to=191n
meas tran ib avg i(vbias) from=11n to=191n
meas tran logic find v(vddd) at=1n
let power_analog = -(ia + ib)*supply*1e6
let power_drivers = -id*logic*1e6
let power = power_analog + power_drivers
echo "power_analog_uw = $&power_analog"
echo "power_drivers_uw = $&power_drivers"
echo "power_uw = $&power"
.endc

.end
