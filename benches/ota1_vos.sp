OTA1 input offset in place
.include ../ip/afe.sp

* supplies, references and bias
Vdd   vdda  0 {vdd}
Vcm   vcm   0 {vcm}
Vrp   vrefp 0 {vrefp}
Vrn   vrefn 0 {vrefn}
Ib1   vdda  ib1 {ibias}
Rib1  vdda  ib1 10meg

* VIN at VCM through its source, G=0, normal mode, DAC1 parked
Vin   vins  0 {vcm}
Rsrc  vins  vin 20
Vg0   gs0   0 {vdd}
Vgz   gsz   0 0
Vd1p  d1p   0 {vdd}
XDUT vdda 0 vin vcm vrefp vrefn vg v1 gsz gs0 gsz gsz gsz gsz gsz gsz gsz gsz d1p ib1 afe

* integrator 1 in place, closed at DC by a choke standing for the modulator loop
XC1   v1  vg  sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4
XR3a  v1  r3a 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR3b  r3a r3b 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR3c  r3b vcm 0 sky130_fd_pr__res_high_po w=1 l=60.3
Lfb   v1  vg  1e9

.control
* measure the offset, one mismatch sample a run
op
let vos = (v(vg) - v(vcm))*1e3
echo "vos_mv = $&vos"
.endc
.end
