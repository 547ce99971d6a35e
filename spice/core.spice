* PRODAZ comparator core

.subckt core VTH VSIG IBIAS FB_I FIX_I AZA_I CMP_I RST_I DEC VDDA VDDD VSS

* Phase drivers
xdrivers FB_I FIX_I AZA_I CMP_I FB FBB FIX FIXB AZA AZAB CMP CMPB VDDD VSS drivers

* Bias line
xbias IBIAS VBN VDDA VSS bias

* Double sampler on CP and CN
xsampler VTH VSIG AZA AZAB CMP CMPB GP GN BP BN VDDA VSS sampler

* Preamp: pair, loads, FIX switches and replica, gate clamp
xpreamp GP GN OP ON FIX FIXB VBN VFIX VDDA VSS preamp

* Auto-zero feedback switches, each gate to its own drain
xfeedback ON OP GP GN FB FBB VDDA VSS feedback

* Latch and decision register, reset from the sequencer's RST through its own VDDA buffers
xlatch OP ON RST_I CMP VBN DEC VDDA VSS latch

* Gate limit in compare, last so that the other devices keep their mismatch draws
xgatelimit GP GN VFIX VDDA VSS gatelimit

.ends core
