* Residue common mode along the pipeline at a fixed input
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_stdcell.spice
.include ../spice/stage1.spice
.include ../spice/stage2.spice
.include ../spice/stage3.spice
.include ../spice/bias.spice
.include ../spice/ladder.spice
.include ../spice/clkgen.spice
.param vdd=1.2 vddd=1.2 per=25n
.param vincm=0.6         $ stage-1 input common mode: 0.57, 0.60 or 0.63
.param vindiff=0.04      $ keeps r1 to r4 well inside plus or minus Vref
.options method=gear reltol=1e-3

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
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

* CLOCK
VCK CKS 0 pulse(0 {vddd} 2n 100p 100p {per/2-100p} {per})
RCK CKS CLK 50
XCK VDDD 0 CLK P1 P1E P2 P2E LC1 LC2 clkgen

* INPUT
VINP INPS 0 {vincm+vindiff/2}
VINN INNS 0 {vincm-vindiff/2}
RINP INPS INP 50
RINN INNS INN 50

* BIAS, LADDER AND CONTROLS
XBI VDD 0 IBIAS VCMI IB1 IB2 IB3 IB4 IB5 IB6 IB7 P1 P2 VCM G1 G2 bias
XLD VDD 0 VREFP VREFN VDD 0 0 0 0 0 0 0 T20 T12 T16 T24 T08 VCALP VCALN
+ FHP FHN FMP FMN FLP FLN ladder

* PIPELINE
* Odd stages sample in P1 and even stages in P2. The fifth stage is the load
* of the fourth and is not read.
XS1 VDD VDDD 0 INP INN R1P R1N VREFP VREFN VCM VCMI IB1 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 0 0 D1H D1L stage1
XS2 VDD VDDD 0 R1P R1N R2P R2N VREFP VREFN VCM VCMI IB2 T20 T12 VCALP VCALN
+ P2 P2E P1 LC2 G2 G1 0 0 D2H D2L stage2
XS3 VDD VDDD 0 R2P R2N R3P R3N VREFP VREFN VCM VCMI IB3 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 0 0 D3H D3L stage3
XS4 VDD VDDD 0 R3P R3N R4P R4N VREFP VREFN VCM VCMI IB4 T20 T12 VCALP VCALN
+ P2 P2E P1 LC2 G2 G1 0 0 D4H D4L stage3
XS5 VDD VDDD 0 R4P R4N R5P R5N VREFP VREFN VCM VCMI IB5 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 0 0 D5H D5L stage3

* DECISION LOADS
XL1 L1 D1H VDDD 0 sg13g2_inv_1
XL2 L2 D1L VDDD 0 sg13g2_inv_1
XL3 L3 D2H VDDD 0 sg13g2_inv_1
XL4 L4 D2L VDDD 0 sg13g2_inv_1
XL5 L5 D3H VDDD 0 sg13g2_inv_1
XL6 L6 D3L VDDD 0 sg13g2_inv_1
XL7 L7 D4H VDDD 0 sg13g2_inv_1
XL8 L8 D4L VDDD 0 sg13g2_inv_1
XL9 L9 D5H VDDD 0 sg13g2_inv_1
XL10 L10 D5L VDDD 0 sg13g2_inv_1

* START
* Slow nodes preset to their running values, as in the other stage decks
.ic v(xs1.x1.xa.cmc)=0.635 v(xs1.x1.xa.vbn)=0.635 v(xs1.x1.xa.rb)=0.635
+ v(xs1.x1.xa.ap)=0.6 v(xs1.x1.xa.an)=0.6 v(r1p)=0.6 v(r1n)=0.6
+ v(xs2.x1.xa.cmc)=0.635 v(xs2.x1.xa.vbn)=0.635 v(xs2.x1.xa.rb)=0.635
+ v(xs2.x1.xa.ap)=0.6 v(xs2.x1.xa.an)=0.6 v(r2p)=0.6 v(r2n)=0.6
+ v(xs3.x1.xa.cmc)=0.635 v(xs3.x1.xa.vbn)=0.635 v(xs3.x1.xa.rb)=0.635
+ v(xs3.x1.xa.ap)=0.6 v(xs3.x1.xa.an)=0.6 v(r3p)=0.6 v(r3n)=0.6
+ v(xs4.x1.xa.cmc)=0.635 v(xs4.x1.xa.vbn)=0.635 v(xs4.x1.xa.rb)=0.635
+ v(xs4.x1.xa.ap)=0.6 v(xs4.x1.xa.an)=0.6 v(r4p)=0.6 v(r4n)=0.6
+ v(xs5.x1.xa.cmc)=0.635 v(xs5.x1.xa.vbn)=0.635 v(xs5.x1.xa.rb)=0.635
+ v(xs5.x1.xa.ap)=0.6 v(xs5.x1.xa.an)=0.6 v(r5p)=0.6 v(r5n)=0.6
+ v(vcmi)=0.549 v(vrefp)=0.8 v(vrefn)=0.4 v(vcm)=0.6

.control
set num_threads=1
save v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n) v(r4p) v(r4n) v(p1e) v(p2e) v(vddd)
tran 100p 262n uic
meas tran vh find v(vddd) at=1n
let half = vh/2

* READ INSTANTS
* Odd residues are sampled by the next stage on the fall of P2E, even ones on
* the fall of P1E. The last edge of each kind is ten conversions in.
meas tran sample2 when v(p2e)=half fall=last
meas tran sample1 when v(p1e)=half fall=last
let found = 0
if sample2 > 200n & sample1 > 200n
  let found = 1
end
if found = 0
  echo "error: no sampling edge in the last conversion"
  quit 1
end
let read2 = sample2 - 0.3n
let read1 = sample1 - 0.3n

* COMMON MODE AND DIFFERENCE
meas tran read_r1p find v(r1p) at=$&read2
meas tran read_r1n find v(r1n) at=$&read2
meas tran read_r2p find v(r2p) at=$&read1
meas tran read_r2n find v(r2n) at=$&read1
meas tran read_r3p find v(r3p) at=$&read2
meas tran read_r3n find v(r3n) at=$&read2
meas tran read_r4p find v(r4p) at=$&read1
meas tran read_r4n find v(r4n) at=$&read1
let cm1 = (read_r1p + read_r1n)*500
let cm2 = (read_r2p + read_r2n)*500
let cm3 = (read_r3p + read_r3n)*500
let cm4 = (read_r4p + read_r4n)*500
let diff1 = (read_r1p - read_r1n)*1000
let diff2 = (read_r2p - read_r2n)*1000
let diff3 = (read_r3p - read_r3n)*1000
let diff4 = (read_r4p - read_r4n)*1000
echo "cm_r1_mv = $&cm1"
echo "cm_r2_mv = $&cm2"
echo "cm_r3_mv = $&cm3"
echo "cm_r4_mv = $&cm4"
echo "diff_r1_mv = $&diff1"
echo "diff_r2_mv = $&diff2"
echo "diff_r3_mv = $&diff3"
echo "diff_r4_mv = $&diff4"
let errors = vector(4)
let errors[0] = abs(cm1 - 600)
let errors[1] = abs(cm2 - 600)
let errors[2] = abs(cm3 - 600)
let errors[3] = abs(cm4 - 600)
let worst = vecmax(errors)
echo "cm_err_mv = $&worst"
quit 0
.endc
.end
