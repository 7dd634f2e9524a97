* power of each block of the whole converter at tt (1.2 V), each on a supply of its own
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.temp 27
.include sg13g2_stdcell.spice
.include ../spice/stage1.spice
.include ../spice/stage2.spice
.include ../spice/stage3.spice
.include ../spice/flash2.spice
.include ../spice/ladder.spice
.include ../spice/bias.spice
.include ../spice/clkgen.spice
.options method=gear reltol=1e-3
.param vdd=1.2 vddd=1.2

* SUPPLIES
* One source a block and rail, so that each current is read alone. The
* references are the bench's own sources, which deliver their current.
VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
VA1 VDD A1 0
VA2 VDD A2 0
VA3 VDD A3 0
VA4 VDD A4 0
VA5 VDD A5 0
VA6 VDD A6 0
VA7 VDD A7 0
VAF VDD AF 0
VAL VDD AL 0
VAB VDD AB 0
VD1 VDDD D1 0
VD2 VDDD D2 0
VD3 VDDD D3 0
VD4 VDDD D4 0
VD5 VDDD D5 0
VD6 VDDD D6 0
VD7 VDDD D7 0
VDF VDDD DF 0
VDK VDDD DK 0

* REFERENCES AND BIAS
VRP VRPS 0 0.8
RRP VRPS VREFP 10
VRN VRNS 0 0.4
RRN VRNS VREFN 10
VCM VCMS 0 0.6
RCM VCMS VCM 10
IBIAS 0 IBIAS 20u
XDRP VREFP 0 cap_cmim w=115u l=115u
XDRN VREFN 0 cap_cmim w=115u l=115u
XDCM VCM 0 cap_cmim w=115u l=115u

* CLOCK AND INPUT
* 40 MHz, 100 ps edges through 50 ohm; a 1 MHz sine at -1 dBFS through 50 ohm a side
VCK CKS 0 pulse(0 {vddd} 2n 100p 100p 12.4n 25n)
RCK CKS CLK 50
VINP INPS 0 sin(0.6 0.178 1meg)
VINN INNS 0 sin(0.6 -0.178 1meg)
RINP INPS INP 50
RINN INNS INN 50

* CONVERTER
* The top's wiring (spice/crest_adc.spice) with the calibration lines idle
XCK DK 0 CLK P1 P1E P2 P2E LC1 LC2 clkgen
XBI AB 0 IBIAS VCMI IB1 IB2 IB3 IB4 IB5 IB6 IB7 P1 P2 VCM G1 G2 bias
XLD AL 0 VREFP VREFN VDDD 0 0 0 0 0 0 0 T20 T12 T16 T24 T08 VCALP VCALN FHP FHN FMP FMN FLP FLN ladder
XS1 A1 D1 0 INP INN R1P R1N VREFP VREFN VCM VCMI IB1 T20 T12 VCALP VCALN P1 P1E P2 LC1 G1 G2 0 0 D1H D1L stage1
XS2 A2 D2 0 R1P R1N R2P R2N VREFP VREFN VCM VCMI IB2 T20 T12 VCALP VCALN P2 P2E P1 LC2 G2 G1 0 0 D2H D2L stage2
XS3 A3 D3 0 R2P R2N R3P R3N VREFP VREFN VCM VCMI IB3 T20 T12 VCALP VCALN P1 P1E P2 LC1 G1 G2 0 0 D3H D3L stage3
XS4 A4 D4 0 R3P R3N R4P R4N VREFP VREFN VCM VCMI IB4 T20 T12 VCALP VCALN P2 P2E P1 LC2 G2 G1 0 0 D4H D4L stage3
XS5 A5 D5 0 R4P R4N R5P R5N VREFP VREFN VCM VCMI IB5 T20 T12 VCALP VCALN P1 P1E P2 LC1 G1 G2 0 0 D5H D5L stage3
XS6 A6 D6 0 R5P R5N R6P R6N VREFP VREFN VCM VCMI IB6 T20 T12 VCALP VCALN P2 P2E P1 LC2 G2 G1 0 0 D6H D6L stage3
XS7 A7 D7 0 R6P R6N R7P R7N VREFP VREFN VCM VCMI IB7 T20 T12 VCALP VCALN P1 P1E P2 LC1 G1 G2 0 0 D7H D7L stage3
XF AF DF 0 R7P R7N VCALP VCALN P2 LC2 0 FHP FHN FMP FMN FLP FLN F2 F1 F0 flash2

* START
* The OTAs' slow nodes at their running values, as the ramp presets them
.ic v(xs1.x1.xa.cmc)=0.635 v(xs2.x1.xa.cmc)=0.635 v(xs3.x1.xa.cmc)=0.635 v(xs4.x1.xa.cmc)=0.635
+ v(xs5.x1.xa.cmc)=0.635 v(xs6.x1.xa.cmc)=0.635 v(xs7.x1.xa.cmc)=0.635
+ v(xs1.x1.xa.vbn)=0.635 v(xs2.x1.xa.vbn)=0.635 v(xs3.x1.xa.vbn)=0.635 v(xs4.x1.xa.vbn)=0.635
+ v(xs5.x1.xa.vbn)=0.635 v(xs6.x1.xa.vbn)=0.635 v(xs7.x1.xa.vbn)=0.635 v(vcmi)=0.549

.control
set num_threads=1
save VA1#branch VA2#branch VA3#branch VA4#branch VA5#branch VA6#branch VA7#branch VAF#branch VAL#branch VAB#branch
+ VD1#branch VD2#branch VD3#branch VD4#branch VD5#branch VD6#branch VD7#branch VDF#branch VDK#branch
+ VRP#branch VRN#branch VCM#branch v(ibias)
tran 400p 402n uic
if time[length(time)-1] < 401n
  echo power_blocks: transient ended early
  quit 1
end

* the last 8 conversions, after 8 of warm-up
meas tran ia1 avg va1#branch from=202n to=402n
meas tran id1 avg vd1#branch from=202n to=402n
let p1 = 1e3*(ia1*1.2 + id1*1.2)
echo "stage1_mw = $&p1"
meas tran ia2 avg va2#branch from=202n to=402n
meas tran id2 avg vd2#branch from=202n to=402n
let p2 = 1e3*(ia2*1.2 + id2*1.2)
echo "stage2_mw = $&p2"
meas tran ia3 avg va3#branch from=202n to=402n
meas tran id3 avg vd3#branch from=202n to=402n
let p3 = 1e3*(ia3*1.2 + id3*1.2)
echo "stage3_mw = $&p3"
meas tran ia4 avg va4#branch from=202n to=402n
meas tran id4 avg vd4#branch from=202n to=402n
let p4 = 1e3*(ia4*1.2 + id4*1.2)
echo "stage4_mw = $&p4"
meas tran ia5 avg va5#branch from=202n to=402n
meas tran id5 avg vd5#branch from=202n to=402n
let p5 = 1e3*(ia5*1.2 + id5*1.2)
echo "stage5_mw = $&p5"
meas tran ia6 avg va6#branch from=202n to=402n
meas tran id6 avg vd6#branch from=202n to=402n
let p6 = 1e3*(ia6*1.2 + id6*1.2)
echo "stage6_mw = $&p6"
meas tran ia7 avg va7#branch from=202n to=402n
meas tran id7 avg vd7#branch from=202n to=402n
let p7 = 1e3*(ia7*1.2 + id7*1.2)
echo "stage7_mw = $&p7"
meas tran iaF avg vaF#branch from=202n to=402n
meas tran idF avg vdF#branch from=202n to=402n
let pF = 1e3*(iaF*1.2 + idF*1.2)
echo "flash_mw = $&pF"
meas tran il avg val#branch from=202n to=402n
meas tran ib avg vab#branch from=202n to=402n
meas tran vib avg v(ibias) from=202n to=402n
meas tran ik avg vdk#branch from=202n to=402n
meas tran irp avg vrp#branch from=202n to=402n
meas tran irn avg vrn#branch from=202n to=402n
meas tran icm avg vcm#branch from=202n to=402n
let pl = 1e3*il*1.2
let pb = 1e3*ib*1.2 + 1e3*vib*20e-6
let pk = 1e3*ik*1.2
let pr = -1e3*(irp*0.8 + irn*0.4 + icm*0.6)
let total = p1 + p2 + p3 + p4 + p5 + p6 + p7 + pF + pl + pb + pk + pr
echo "ladder_mw = $&pl"
echo "bias_mw = $&pb"
echo "clkgen_mw = $&pk"
echo "references_mw = $&pr"
echo "total_mw = $&total"
rusage cputime
.endc
.end
