* PRODAZ latch reset across the supplies

* The latch and its bias are leaves of the core cell, placed from their schematics
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/latch.spice

.option method=gear reltol=1e-4

* Supplies crossed about the typical level: VDDA 1.08 V with VDDD 1.32 V at the slow corner,
* VDDA 1.32 V with VDDD 1.08 V at the fast corner, both 1.2 V at typical
vdda vdda 0 {vdd}
vddd vddd 0 {2.4 - vdd}
vbias vbias 0 {vdd}
ibias vbias ibias 10u
xbias ibias vbn vdda 0 bias

* Levels at the preamp output, one a cycle, through the preamp load. Every decision differs
* from the one before, and the near levels follow both a far and a near opposite one.
.param common = {vdd - 0.36}
vop opsrc 0 pwl(0n {common + 0.010} 11.1n {common + 0.010} 11.2n {common - 0.001} 21.1n {common - 0.001}
+ 21.2n {common + 0.001} 31.1n {common + 0.001} 31.2n {common - 0.010} 41.1n {common - 0.010}
+ 41.2n {common + 0.010} 51.1n {common + 0.010} 51.2n {common - 0.001} 61.1n {common - 0.001}
+ 61.2n {common + 0.001} 71.1n {common + 0.001} 71.2n {common - 0.010})
von onsrc 0 pwl(0n {common - 0.010} 11.1n {common - 0.010} 11.2n {common + 0.001} 21.1n {common + 0.001}
+ 21.2n {common - 0.001} 31.1n {common - 0.001} 31.2n {common + 0.010} 41.1n {common + 0.010}
+ 41.2n {common - 0.010} 51.1n {common - 0.010} 51.2n {common + 0.001} 61.1n {common + 0.001}
+ 61.2n {common - 0.001} 71.1n {common - 0.001} 71.2n {common + 0.010})
rop opsrc op 10k
ron onsrc on 10k

* Reset and compare phases from the sequencer on VDDD, 50 ps edges through 1 kOhm
vrst rstsrc 0 pulse(0 {2.4 - vdd} 0.975n 50p 50p 7.45n 10n)
vcmp cmpsrc 0 pulse(0 {2.4 - vdd} 7.225n 50p 50p 2.45n 10n)
rrst rstsrc rst 1k
rcmp cmpsrc cmp 1k

* Latch, DEC loaded by the sequencer's two input gates and its route
xlatch op on rst cmp vbn dec vdda 0 latch
xdec_and dec_and vddd dec vddd 0 sg13g2_and2_1
xdec_nand dec_nand dec vddd vddd 0 sg13g2_nand2_1
xdec_route dec 0 cparasitic C=5f

.save v(dec) v(vdda) v(vddd)

.control
set num_threads=1
tran 5p 82n
echo "latch_supplies: transient done"
meas tran analog find v(vdda) at=1n
meas tran logic find v(vddd) at=1n
echo "latch_supplies: VDDA $&analog V, VDDD $&logic V"

* Check each decision at its capture, and that it still holds 1.75 ns into the next reset
compose expected values 0 1 0 1 0 1 0 1
let half = logic/2
let wrong = 0
let index = 0
while index lt 8
  let want = expected[index]
  let capture = 1n + index*10n + 8.75n
  meas tran level find v(dec) at=$&capture
  let got = level gt half
  if got ne want
    let wrong = wrong + 1
    echo "latch_supplies: cycle $&index decided $&got, expected $&want"
  end
  if index lt 7
    let later = capture + 1.75n
    meas tran held find v(dec) at=$&later
    let kept = held gt half
    if kept ne want
      let wrong = wrong + 1
      echo "latch_supplies: cycle $&index lost its decision in the next reset"
    end
  end
  let index = index + 1
end
echo "wrong_decisions = $&wrong"
.endc

.end
