* PRODAZ core switch on-resistance testbench

vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
ibias vbias ibias 10u
xbias ibias vbn vdda 0 bias

* Sampler with AZA closed, the threshold path driven with a small AC signal
vth vth 0 dc 0.8 ac 1
vsig vsig 0 dc 0.8
vaza aza 0 {vdd}
vazab azab 0 0
vcmp cmp 0 0
vcmpb cmpb 0 {vdd}
vgp gp 0 0.75
vgn gn 0 0.75
xsampler vth vsig aza azab cmp cmpb gp gn bp bn vdda 0 sampler

* Preamp with FB closed, gate and drain both held at the passed level
vpgp pgp 0 dc 0.75 ac 1
vpgn pgn 0 dc 0.75
vpop pop 0 dc 0.75
vpon pon 0 dc 0.75
vfb fb 0 {vdd}
vfbb fbb 0 0
vfix fix 0 0
vfixb fixb 0 {vdd}
xpreamp pgp pgn pop pon fix fixb vbn vdda 0 preamp
xfeedback pon pop pgp pgn fb fbb vdda 0 feedback

.control
set num_threads=1

* Sweep the sampler across the passed range; the plate is purely capacitive, so Re(Z) is the switch
let sampler_max = 0
foreach level 0.7175 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.155
  alter vth dc = $level
  alter vsig dc = $level
  ac lin 1 100meg 100meg
  let resistance = real(-v(vth)/i(vth))
  echo "core_switches: sampler at $level V, $&resistance ohm"
  if resistance gt sampler_max
    let sampler_max = resistance
  end
  destroy
end
echo "sampler_ron_max_ohm = $&sampler_max"

* Sweep the feedback switch across the auto-zero levels of every corner
let feedback_max = 0
foreach level 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
  alter vpgp dc = $level
  alter vpgn dc = $level
  alter vpop dc = $level
  alter vpon dc = $level
  ac lin 1 1meg 1meg
  let resistance = 1/real(-i(vpgp)/v(pgp))
  echo "core_switches: feedback at $level V, $&resistance ohm"
  if resistance gt feedback_max
    let feedback_max = resistance
  end
  destroy
end
echo "feedback_ron_max_ohm = $&feedback_max"
.endc

.end
