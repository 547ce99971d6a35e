off-path shift of the muxes

.param vref=1.05 rdrive=200 rtester=1k

* supplies and logic levels, each through a driver resistance
vdda supply 0 {vdd}
rdda supply vdda 1
vhigh high 0 {vdd}
vlow low 0 0
rtest0 low test0 {rdrive}
rtest1 high test1 {rdrive}
vref refsource 0 {vref}
rref refsource vref 1

* one ladder and mux for each code, against a bare ladder
.subckt code vref vth vdda vss code=0
xladder vref t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 vss ladder
xmux t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vth vdda vss tapmux
e0 d0 vss vdda vss {code == 0 ? 1 : 0}
e1 d1 vss vdda vss {code == 1 ? 1 : 0}
e2 d2 vss vdda vss {code == 2 ? 1 : 0}
e3 d3 vss vdda vss {code == 3 ? 1 : 0}
e4 d4 vss vdda vss {code == 4 ? 1 : 0}
e5 d5 vss vdda vss {code == 5 ? 1 : 0}
e6 d6 vss vdda vss {code == 6 ? 1 : 0}
e7 d7 vss vdda vss {code == 7 ? 1 : 0}
e8 d8 vss vdda vss {code == 8 ? 1 : 0}
e9 d9 vss vdda vss {code == 9 ? 1 : 0}
e10 d10 vss vdda vss {code == 10 ? 1 : 0}
e11 d11 vss vdda vss {code == 11 ? 1 : 0}
e12 d12 vss vdda vss {code == 12 ? 1 : 0}
e13 d13 vss vdda vss {code == 13 ? 1 : 0}
e14 d14 vss vdda vss {code == 14 ? 1 : 0}
e15 d15 vss vdda vss {code == 15 ? 1 : 0}
r0 d0 s0 {rdrive}
r1 d1 s1 {rdrive}
r2 d2 s2 {rdrive}
r3 d3 s3 {rdrive}
r4 d4 s4 {rdrive}
r5 d5 s5 {rdrive}
r6 d6 s6 {rdrive}
r7 d7 s7 {rdrive}
r8 d8 s8 {rdrive}
r9 d9 s9 {rdrive}
r10 d10 s10 {rdrive}
r11 d11 s11 {rdrive}
r12 d12 s12 {rdrive}
r13 d13 s13 {rdrive}
r14 d14 s14 {rdrive}
r15 d15 s15 {rdrive}
.ends

xbare vref ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 0 ladder
xcode0 vref vth0 vdda 0 code code=0
xcode1 vref vth1 vdda 0 code code=1
xcode2 vref vth2 vdda 0 code code=2
xcode3 vref vth3 vdda 0 code code=3
xcode4 vref vth4 vdda 0 code code=4
xcode5 vref vth5 vdda 0 code code=5
xcode6 vref vth6 vdda 0 code code=6
xcode7 vref vth7 vdda 0 code code=7
xcode8 vref vth8 vdda 0 code code=8
xcode9 vref vth9 vdda 0 code code=9
xcode10 vref vth10 vdda 0 code code=10
xcode11 vref vth11 vdda 0 code code=11
xcode12 vref vth12 vdda 0 code code=12
xcode13 vref vth13 vdda 0 code code=13
xcode14 vref vth14 vdda 0 code code=14
xcode15 vref vth15 vdda 0 code code=15

* inmux off path at both ends of the on path's range, the other input at either end of its own
vmonlow monlowsource 0 0.84
rmonlow monlowsource monlow 1
vmonhigh monhighsource 0 1.32
rmonhigh monhighsource monhigh 1
xdivider_zero low divzero 0 divider
xdivider_top monhigh divtop 0 divider
rpadlow low padlow {rtester}
vpadhigh padhighsource 0 1.155
rpadhigh padhighsource padhigh {rtester}
xdivider_low_padlow monlow divlow_padlow 0 divider
xdiv_low_padlow divlow_padlow padlow test0 div_low_padlow vdda 0 inmux
xdivider_low_padhigh monlow divlow_padhigh 0 divider
xdiv_low_padhigh divlow_padhigh padhigh test0 div_low_padhigh vdda 0 inmux
xdivider_high_padlow monhigh divhigh_padlow 0 divider
xdiv_high_padlow divhigh_padlow padlow test0 div_high_padlow vdda 0 inmux
xdivider_high_padhigh monhigh divhigh_padhigh 0 divider
xdiv_high_padhigh divhigh_padhigh padhigh test0 div_high_padhigh vdda 0 inmux
vpadon_low padon_lowsource 0 0.735
vpadon_high padon_highsource 0 1.155
rpad_low_divlow padon_lowsource padlow_divlow {rtester}
xpad_low_divlow divzero padlow_divlow test1 pad_low_divlow vdda 0 inmux
rpad_low_divhigh padon_lowsource padlow_divhigh {rtester}
xpad_low_divhigh divtop padlow_divhigh test1 pad_low_divhigh vdda 0 inmux
rpad_high_divlow padon_highsource padhigh_divlow {rtester}
xpad_high_divlow divzero padhigh_divlow test1 pad_high_divlow vdda 0 inmux
rpad_high_divhigh padon_highsource padhigh_divhigh {rtester}
xpad_high_divhigh divtop padhigh_divhigh test1 pad_high_divhigh vdda 0 inmux

* Tighten reltol, because the shifts are microvolts on levels near 1 V. The 1 TOhm
* shunts clear a singular first matrix at the rppd inner nodes, without which the
* operating point of one code was seen to settle 1 mV off.
.option reltol=1e-7 noinit rshunt=1e12

.control
save vth0 vth1 vth2 vth3 vth4 vth5 vth6 vth7 vth8 vth9 vth10 vth11 vth12 vth13 vth14 vth15
save ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15
save div_low_padlow div_low_padhigh div_high_padlow div_high_padhigh
save pad_low_divlow pad_low_divhigh pad_high_divlow pad_high_divhigh

* compare each code with the bare ladder
echo "solving the off-path cases"
op
let tap_shift = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let shift = abs(v(vth$k) - v(ref$k))
  if shift > tap_shift
    let tap_shift = shift
  end
end
let tapmux_off_shift_uv = tap_shift * 1e6
echo "tapmux_off_shift_uv = $&tapmux_off_shift_uv"
let shift_div_low = abs(v(div_low_padhigh) - v(div_low_padlow))
let shift_div_high = abs(v(div_high_padhigh) - v(div_high_padlow))
let shift_pad_low = abs(v(pad_low_divhigh) - v(pad_low_divlow))
let shift_pad_high = abs(v(pad_high_divhigh) - v(pad_high_divlow))
let inmux_shift = shift_div_low
if shift_div_high > inmux_shift
  let inmux_shift = shift_div_high
end
if shift_pad_low > inmux_shift
  let inmux_shift = shift_pad_low
end
if shift_pad_high > inmux_shift
  let inmux_shift = shift_pad_high
end
let inmux_off_shift_uv = inmux_shift * 1e6
echo "inmux_off_shift_uv = $&inmux_off_shift_uv"
.endc
.end
