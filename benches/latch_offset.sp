* PRODAZ latch offset testbench

* The latch and its bias are leaves of the core cell, placed from their schematics
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/latch.spice

.option method=gear reltol=1e-4

* Supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias vbias 0 {vdd}
ibias vbias ibias 10u
xbias ibias vbn vdda 0 bias

* Slow differential ramp at the preamp output level, 0.5 mV a cycle, through the preamp load resistance
.param common = {vdd - 0.36}
vop opsrc 0 pwl(0 {common - 0.01} 810n {common + 0.01025})
von onsrc 0 pwl(0 {common + 0.01} 810n {common - 0.01025})
rop opsrc op 10k
ron onsrc on 10k

* Reset and compare phases from the sequencer on VDDD, 50 ps edges through 1 kOhm
vrst rstsrc 0 pulse(0 {vddd} 0.975n 50p 50p 7.45n 10n)
vcmp cmpsrc 0 pulse(0 {vddd} 7.225n 50p 50p 2.45n 10n)
rrst rstsrc rst 1k
rcmp cmpsrc cmp 1k

* Latch, DEC loaded by the sequencer's two input gates and its route
xlatch op on rst cmp vbn dec vdda 0 latch
xdec_and dec_and vddd dec vddd 0 sg13g2_and2_1
xdec_nand dec_nand dec vddd vddd 0 sg13g2_nand2_1
xdec_route dec 0 cparasitic C=5f

.save v(dec) v(vdda) v(xlatch.x) v(xlatch.y) v(xlatch.sx) v(xlatch.sy) v(xlatch.tail) i(vdda)

.control
set num_threads=1
tran 5p 810n
echo "latch_offset: transient done"
meas tran supply find v(vdda) at=1n
let half = supply/2

* Find the first cycle that reads OP above ON
let flips = 0
let trip = 100
let last = 0
let previous = 1
let index = 0
while index lt 81
  let strobe = 1n + index*10n + 8.75n
  meas tran level find v(dec) at=$&strobe
  let got = level gt half
  if got ne previous
    let flips = flips + 1
    let trip = -20 + (index*10 + 8.5)*0.05 - 0.25
    let last = index
    echo "latch_offset: DEC $&got from cycle $&index"
  end
  let previous = got
  let index = index + 1
end
echo "latch_offset: $&flips changes of DEC over the ramp"
echo "trip_mv = $&trip"

* Regeneration time constant from the growth of SY - SX six cycles (3 mV) before the trip
* Take the second stage's nodes, because they decide DEC and the boost stops once they have.
let split = v(xlatch.sy) - v(xlatch.sx)
let before = (last - 6)*10n + 8.5n
meas tran small when split=0.02 rise=1 td=$&before
meas tran large when split=0.08 rise=1 td=$&before
let tau = (large - small)/log(4)*1e9
echo "regeneration_tau_ns = $&tau"

* Reset level, headroom of tail, pair and PMOS, and supply power
meas tran reset_level find v(xlatch.x) at=8.4n
meas tran tail_node find v(xlatch.tail) at=8.4n
let pair_room = reset_level - tail_node
let pmos_room = supply - reset_level
echo "reset_level_v = $&reset_level"
echo "tail_vds_v = $&tail_node"
echo "pair_vds_v = $&pair_room"
echo "pmos_vsd_v = $&pmos_room"
meas tran current avg i(vdda) from=11n to=801n
let power = -current*supply*1e6
echo "power_uw = $&power"
meas tran dec_peak max v(dec) from=600n to=801n
echo "latch_offset: highest DEC after the trip $&dec_peak V"
.endc

.end
