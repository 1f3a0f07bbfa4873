Design review of the plan: cases of the second review
======================================================

The second review of the plan read the plan and the specification and simulated nothing. Each case
below is entered here, in the project's words, with what was done for it; the project's review table
(``docs/review.md``) names the test or run that covers each one.

Case 1 - the last decision of one frame drove DAC1 at the start of the next
----------------------------------------------------------------------------
Held for the plan. In reset the DAC switches were open with Q holding the previous frame's last
decision; after the first edge the old bit drove DAC1 for tau, at the frame's heaviest weight, so one
input could read up to about 0.4% FS apart depending on the previous frame. Fixed: the quantizer's
decision flip-flop captures a fixed preset (y = -1) at the frame's first edge (the logic's PRESET,
RSTI held one clock longer, because that flip-flop runs on a delayed clock), and PARK is retimed by an
identical flip-flop so the DACs release tau after that edge together with the preset. The first
decision then enters the decode like any other. Shown by the overrange bench, which converts the
same input after a frame that ends in 1 and after one that ends in 0.

Case 2 - body diodes of the open gain switches conducted into the virtual ground
---------------------------------------------------------------------------------
Held for the plan: with bodies tied to a switch terminal, an off switch whose tap sits up to 350 mV
from VG at full scale forward-biases a body junction, and a few nA into VG is 0.2% FS. Fixed: every
precision switch has switched body ties; while on, the nfet body and pfet well sit on the switch's
tie terminal, while off they go to VSSA and VDDA. Shown by the switches bench (leakage error at
+-100% FS at every corner, 85 C at ff).

Case 3 - a gain change could be captured half-changed
------------------------------------------------------
Held for the plan: with a synchroniser per bit, a word changing from 3 to 4 near a boundary could be
sampled as 0, converted and trimmed consistently in the wrong range with VALID high. Fixed in the
logic: G and TEST are accepted only when two successive synchronised samples agree, and each result
carries the G and TEST it was converted with. Shown by the logic's Icarus bench, which changes G bit by
bit across the boundary at eight phases.

Case 4 - linearity was tested only to 75% of full scale
--------------------------------------------------------
Held in part. The decode's residue grows towards full scale: the ideal-loop cases give up to 0.063%
FS at +-FS (0.8 of the DAC level), more than the plan's 0.045%, and the loop stays stable to 0.865
and beyond. The ramp bench now takes its INL points at -100, -50, 0, 50 and 100% FS. The G=7 case with a
3-sigma OTA1 offset of each sign needs the real-number model, which is not built; it stands in the
pending list.
