* PRODAZ input noise, a .noise estimate of the auto-zero and compare configurations
* The core's leaves are placed here one by one, so that the bench can reach GP and GN,
* and it runs on their schematics with their estimated wire loads.
.include $ROOT/build/xschem/drivers.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/sampler.spice
.include $ROOT/build/xschem/preamp.spice
.include $ROOT/build/xschem/feedback.spice
.include $ROOT/build/xschem/latch.spice
.include $ROOT/build/xschem/gatelimit.spice

* supplies, bias, and code 7 with the rail at its threshold, through the ladder's and
* divider's Thevenin resistances
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 10u
vth vth_source 0 0.8575
xrth vth_source vth 0 rppd w=1u l=11.143u b=0 m=1
vsig vsig_source 0 dc 0.8575 ac 1
xrsig vsig_source vsig 0 rppd w=1u l=7.197u b=0 m=1

* phases held: auto-zero first (FB, AZA and RST on)
vfb fb_i 0 {vddd}
vfix fix_i 0 0
vaza aza_i 0 {vddd}
vcmp cmp_i 0 0
vrst rst_i 0 {vddd}

xdrivers fb_i fix_i aza_i cmp_i fb fbb fix fixb aza azab cmp cmpb vddd 0 drivers
xbias ibias vbn vdda 0 bias
xsampler vth vsig aza azab cmp cmpb gp gn bp bn vdda 0 sampler
xpreamp gp gn op on fix fixb vbn vfix vdda 0 preamp
xgatelimit gp gn vfix vdda 0 gatelimit
xfeedback on op gp gn fb fbb vdda 0 feedback
xlatch op on rst_i cmp vbn dec vdda 0 latch
cdec dec 0 5f

* In compare the gates float on CP and CN. Their DC level comes through 1 GOhm from the
* auto-zero level, whose noise lies below 1 kHz, under the integration band.
vgate gate_level 0 0.8
rgp gate_level gp 1g
rgn gate_level gn 1g

.control
op
let level = v(gp)
let high = v(vddd)
set level = "$&level"
set high = "$&high"
alter vgate dc = $level

* Auto-zero: the noise on GP - GN is what the capacitors keep when FB opens
op
noise v(gp, gn) vsig dec 20 1k 200g
let total = onoise_total
set sampled = "$&total"

* Compare: FB and AZA off, CMP on, latch still in reset
alter vfb dc = 0
alter vaza dc = 0
alter vcmp dc = $high
op
noise v(op, on) vsig dec 20 10meg 200g
let total = onoise_total
set compare = "$&total"

* Gains: one plate sees VSIG, so the double-sampled rail gain is 2 x 7/8 of each
ac lin 1 10meg 10meg
let alpha = mag(v(gp))
let rail_gate = 2 * 0.875 * alpha
let rail_out = 2 * 0.875 * mag(v(op) - v(on))
let az_mv = $sampled / rail_gate * 1e3
let compare_mv = $compare / rail_out * 1e3
let noise_mv = sqrt(az_mv * az_mv + compare_mv * compare_mv)
echo "alpha = $&alpha"
echo "az_mv = $&az_mv"
echo "compare_mv = $&compare_mv"
echo "noise_mv = $&noise_mv"
.endc
.end
