* Converter bench fixture

.include ../ip/tutsig.sp

* Keep ngspice's default tolerances. Device bypass cut the run time by a quarter but moved a frame's
* result by 6 codes (0.05% FS) against runs with bypass off or reltol = 2e-4, which agree with each
* other, and looser tolerances moved it by 50 codes.

* supplies
* The logic's VDDD is the bridges' level, also {vdd}.
VVDDA vdda 0 {vdd}

* references through 100 ohm each
VVCM vcm_src 0 {vcm}
RVCM vcm_src vcm 100
VVREFP vrefp_src 0 {vrefp}
RVREFP vrefp_src vrefp 100
VVREFN vrefn_src 0 {vrefn}
RVREFN vrefn_src vrefn 100

* bias sink, 10 Mohm for its output resistance
IIBIAS ibias 0 {ibias}
RIBIAS ibias 0 10meg

* clock at 10 MHz through 50 ohm, rising at 50.5 ns + k 100 ns
VCLK clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
RCLK clk_src clk 50

* asynchronous reset, low from 1 ns to 120 ns
VRSTN rst_n 0 PWL(0 {vdd} 1n {vdd} 2n 0 120n 0 121n {vdd})

* input source impedance
* The converting decks that include this file (written by benches/gen_decks.py) add VIN, G and TEST.
RVIN vin_src vin 20

* analog top level
xtop vdda 0 vin vcm vrefp vrefn ibias clk rsti az clr park tsel gsel0 gsel1 gsel2 gsel3 gsel4 gsel5 gsel6 gsel7 q tutsig

* logic in d_cosim
* rtl/tutsig_ctrl.sv is compiled by Icarus, with one input vector and one output vector. The input
* bridges stand for the logic's input cells (threshold vdd/2, 0.1 ns) and the output bridges for its
* output cells (0.3 ns edges), each driving a block's own input inverter.
aain [clk rst_n g2 g1 g0 test q] [dclk drstn dg2 dg1 dg0 dtest dq] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
actrl [dclk drstn dg2 dg1 dg0 dtest dq] [drsti daz dclr dpark dgs7 dgs6 dgs5 dgs4 dgs3 dgs2 dgs1 dgs0 dtsel dvalid dgo2 dgo1 dgo0 dtout dbs] ctrl_model
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tutsig_ctrl.vvp"]
aaout [drsti daz dclr dpark dgs7 dgs6 dgs5 dgs4 dgs3 dgs2 dgs1 dgs0 dtsel] [rsti az clr park gsel7 gsel6 gsel5 gsel4 gsel3 gsel2 gsel1 gsel0 tsel] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=0.3n t_fall=0.3n)
