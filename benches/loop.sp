* PRODAZ auto-zero loop stability, broken-loop AC by double injection
* The loop is broken inside the core, so the core's schematic leaves are placed here one by
* one and this bench runs on schematics, with their estimated wire loads.
.include $ROOT/build/xschem/drivers.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/sampler.spice
.include $ROOT/build/xschem/preamp.spice
.include $ROOT/build/xschem/feedback.spice
.include $ROOT/build/xschem/latch.spice
.include $ROOT/build/xschem/gatelimit.spice

* Set supplies, bias, and code 7 with the rail at its threshold, through the ladder's
* and divider's Thevenin resistances
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 10u
vth vth_source 0 0.8575
xrth vth_source vth 0 rppd w=1u l=11.143u b=0 m=1
vsig vsig_source 0 0.8575
xrsig vsig_source vsig 0 rppd w=1u l=7.197u b=0 m=1

* Hold the phases in auto-zero
vfb fb_i 0 {vddd}
vfix fix_i 0 0
vaza aza_i 0 {vddd}
vcmp cmp_i 0 0
vrst rst_i 0 {vddd}

* Place the core cells, with the feedback switches on gate nodes of their own (fp, fn)
xdrivers fb_i fix_i aza_i cmp_i fb fbb fix fixb aza azab cmp cmpb vddd 0 drivers
xbias ibias vbn vdda 0 bias
xsampler vth vsig aza azab cmp cmpb gp gn bp bn vdda 0 sampler
xpreamp gp gn op on fix fixb vbn vfix vdda 0 preamp
xgatelimit gp gn vfix vdda 0 gatelimit
xfeedback on op fp fn fb fbb vdda 0 feedback
xlatch op on rst_i cmp vbn dec vdda 0 latch
cdec dec 0 5f

* Break each side between the feedback cell and the gate. The 0 V sources keep the loop
* closed at DC and inject voltage; the current sources inject into the gate side.
vbreakp gp fp dc 0 ac 0
vbreakn gn fn dc 0 ac 0
iinjp 0 gp dc 0 ac 0
iinjn 0 gn dc 0 ac 0

.control
op
echo "loop: auto-zero level GP $&v(gp) V, GN $&v(gn) V, OP $&v(op) V, ON $&v(on) V"

* Inject voltage, differential then common mode
alter vbreakp acmag=1
alter vbreakn acmag=1
alter vbreakn acphase=180
ac dec 50 1k 100g
set dm_voltage = $curplot
let tv = -(v(fp) - v(fn)) / (v(gp) - v(gn))

alter vbreakn acphase=0
ac dec 50 1k 100g
set cm_voltage = $curplot
let tv = -(v(fp) + v(fn)) / (v(gp) + v(gn))

* Inject current, differential then common mode
alter vbreakp acmag=0
alter vbreakn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac dec 50 1k 100g
set dm_current = $curplot
let probe = (i(vbreakp) - i(vbreakn)) / 2
let ti = probe / (1 - probe)

alter iinjn acphase=0
ac dec 50 1k 100g
set cm_current = $curplot
let probe = (i(vbreakp) + i(vbreakn)) / 2
let ti = probe / (1 - probe)

* Combine both injections into the loop gain of each mode
let dm_t = ({$dm_voltage}.tv * {$dm_current}.ti - 1) / ({$dm_voltage}.tv + {$dm_current}.ti + 2)
let cm_t = ({$cm_voltage}.tv * {$cm_current}.ti - 1) / ({$cm_voltage}.tv + {$cm_current}.ti + 2)
let dm_gain = mag(dm_t)
let cm_gain = mag(cm_t)
let dm_phase = cph(dm_t) * 180 / pi
let cm_phase = cph(cm_t) * 180 / pi
let last = length(dm_gain) - 1

* Measure each mode at its crossings of unity: the first and last falling ones, and the
* first rising one where the gain starts below 1. The worst crossing sets the margin.
* The checks ahead of them make sure that every measured crossing exists.
foreach mode dm cm
  let dc_gain = {$mode}_gain[0]
  let dc_phase = {$mode}_phase[0]
  let top_gain = {$mode}_gain[last]
  let peak = vecmax({$mode}_gain)
  let dc_db = db(dc_gain)
  let peak_db = db(peak)
  echo "{$mode}_dc_gain_db = $&dc_db"
  echo "{$mode}_peak_gain_db = $&peak_db"
  let {$mode}_crossed = 0
  let positive = 0
  if dc_gain ge 1
    if abs(dc_phase) gt 90
      let positive = 1
    end
  end
  if peak lt 1
    echo "loop: the $mode loop gain peaks at $&peak_db dB, so it has no crossover and no phase margin"
  end

  * Print a loop that is positive feedback at DC with no margin, which fails its row
  if positive eq 1
    echo "loop: the $mode loop gain starts at $&dc_phase degrees with a gain above 1, so it is positive feedback"
    let {$mode}_crossed = 1
    let {$mode}_margin = 0
    let {$mode}_unity = 0
    echo "{$mode}_phase_margin_deg = 0"
  end
  if peak ge 1 and positive eq 0
    if top_gain ge 1
      echo "loop: error, the $mode loop gain is still $&top_gain at 100 GHz"
      quit 1
    end
    meas ac {$mode}_unity_first_hz when {$mode}_gain=1 fall=1
    meas ac {$mode}_unity_last_hz when {$mode}_gain=1 fall=last
    let unity_first = {$mode}_unity_first_hz
    let unity_last = {$mode}_unity_last_hz
    meas ac {$mode}_phase_first_deg find {$mode}_phase at=$&unity_first
    meas ac {$mode}_phase_last_deg find {$mode}_phase at=$&unity_last
    let margin_first = 180 + {$mode}_phase_first_deg
    let margin_last = 180 + {$mode}_phase_last_deg
    let margin = margin_first
    let unity = unity_first
    if margin_last lt margin
      let margin = margin_last
      let unity = unity_last
    end
    if dc_gain lt 1
      meas ac {$mode}_unity_rising_hz when {$mode}_gain=1 rise=1
      let unity_rising = {$mode}_unity_rising_hz
      meas ac {$mode}_phase_rising_deg find {$mode}_phase at=$&unity_rising
      let margin_rising = 180 + {$mode}_phase_rising_deg
      if margin_rising lt margin
        let margin = margin_rising
        let unity = unity_rising
      end
    end
    if unity_last gt unity_first
      echo "loop: the $mode loop gain crosses unity more than once, the worst crossing is kept"
    end
    let {$mode}_crossed = 1
    let {$mode}_margin = margin
    let {$mode}_unity = unity
    echo "{$mode}_phase_margin_deg = $&margin"
    echo "{$mode}_unity_hz = $&unity"
  end
end

* Keep the worst mode that crosses unity
if dm_crossed eq 0
  echo "loop: error, the differential loop gain never reaches unity"
  quit 1
end
let phase_margin = dm_margin
if cm_crossed eq 1
  if cm_margin lt phase_margin
    let phase_margin = cm_margin
  end
else
  echo "loop: the common-mode loop has no crossover, so phase_margin_deg is the differential margin alone"
end
echo "phase_margin_deg = $&phase_margin"

* Print the differential time constant of the loop alone. The plates settle slower,
* because CP charges through its switch and source resistance, and a VSIG step is half
* common mode, which the loop hardly speeds up.
if dm_unity gt 0
  let settle = 1e9 / (2 * pi * dm_unity)
  echo "loop_settle_ns_dm = $&settle"
end
.endc
.end
