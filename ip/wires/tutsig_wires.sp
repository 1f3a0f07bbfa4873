* Tutsig wire load estimates

.subckt tutsig_wires VSSA VG V1 X V2 Q D1N D1P D2N D2P VCMI VREFPI VREFNI RST RSTB
* Ideal capacitors to VSSA stand for the routes from the drawn core's ports to the other blocks, and
* are dropped once the top is drawn. The core's own wiring comes with its extracted netlist.
* About 0.1 fF/um for met1/met2 over substrate plus vias, with lengths from the floor plan (afe_core
* beside the integrating capacitors, amp2 and the quantizer beside them).
CVG  VG   VSSA 30f   $ 300 um, afe_core's VG to C1 and its reset switch
CV1  V1   VSSA 50f   $ 500 um, OTA1 output to C1, R3 and the reset switch
CX   X    VSSA 30f   $ 300 um, amp2's summing node to C2, R3, R4
CV2  V2   VSSA 30f   $ 300 um, amp2 output to C2 and the quantizer
CQ   Q    VSSA 20f   $ 200 um, quantizer to the logic's input
CD1N D1N  VSSA 40f   $ 400 um, quantizer drivers to DAC1's switches in afe_core
CD1P D1P  VSSA 40f
CD2N D2N  VSSA 20f   $ 200 um, quantizer drivers to DAC2's switches beside C2
CD2P D2P  VSSA 20f
CVCM VCMI VSSA 100f  $ 1 mm, VCM from its pin to afe_core and OTA1
CVRP VREFPI VSSA 100f $ 1 mm, reference routes to both DACs
CVRN VREFNI VSSA 100f
CRST RST  VSSA 20f   $ reset switch gate drive
CRSB RSTB VSSA 20f
.ends tutsig_wires
