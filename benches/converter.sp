* The converter in its bench: sources through their impedances, the logic in d_cosim, the top level.
* Included by the converting decks (written by benches/gen_decks.py), which add VIN, G and TEST.
*
* Supplies: VDDA from {vdd} (the logic's VDDD is the bridges' level, also {vdd}).
* References: the chip's VCM, VREFP, VREFN through 100 ohm each (the plan's ports table).
* Bias: the chip's bias block sinks {ibias} from IBIAS; 10 Mohm stands for its output resistance.
* Clock: 10 MHz, 1 ns edges, through 50 ohm; it rises at 50.5 ns + k 100 ns.
* Reset: RST_N falls at 1 ns (the logic's asynchronous reset) and is released at 120 ns.

.include ../ip/tutsig.sp

* Simulator options: ngspice's default tolerances. Device bypass cut the run time by a quarter but
* moved a frame's result by 6 codes (0.05% FS) against runs with bypass off or reltol = 2e-4, which
* agree with each other; looser tolerances moved it by 50 codes. So neither is used.

VVDDA vdda 0 {vdd}
VVCM vcm_src 0 {vcm}
RVCM vcm_src vcm 100
VVREFP vrefp_src 0 {vrefp}
RVREFP vrefp_src vrefp 100
VVREFN vrefn_src 0 {vrefn}
RVREFN vrefn_src vrefn 100
IIBIAS ibias 0 {ibias}
RIBIAS ibias 0 10meg
VCLK clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
RCLK clk_src clk 50
VRSTN rst_n 0 PWL(0 {vdd} 1n {vdd} 2n 0 120n 0 121n {vdd})
RVIN vin_src vin 20

* The analog top level
xtop vdda 0 vin vcm vrefp vrefn ibias clk rsti az clr park tsel gsel0 gsel1 gsel2 gsel3 gsel4 gsel5 gsel6 gsel7 q tutsig

* The logic (rtl/tutsig_ctrl.sv, compiled by Icarus) in d_cosim: one input vector, one output vector.
* Input bridges stand for the logic's input cells (threshold vdd/2, 0.1 ns); output bridges for its
* output cells (0.3 ns edges), each driving a block's own input inverter.
aain [clk rst_n g2 g1 g0 test q] [dclk drstn dg2 dg1 dg0 dtest dq] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
actrl [dclk drstn dg2 dg1 dg0 dtest dq] [drsti daz dclr dpark dgs7 dgs6 dgs5 dgs4 dgs3 dgs2 dgs1 dgs0 dtsel dvalid dgo2 dgo1 dgo0 dtout dbs] ctrl_model
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tutsig_ctrl.vvp"]
aaout [drsti daz dclr dpark dgs7 dgs6 dgs5 dgs4 dgs3 dgs2 dgs1 dgs0 dtsel] [rsti az clr park gsel7 gsel6 gsel5 gsel4 gsel3 gsel2 gsel1 gsel0 tsel] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=0.3n t_fall=0.3n)
