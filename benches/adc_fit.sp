* self-measurement of the stage cells stage1, stage2 and stage3
.include @HEADER@
.include @NETLIST@
.options method=gear reltol=1e-3
.param vdd=@VDD@ vddd=@VDDD@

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
* 40 MHz, 100 ps edges through 50 ohm; its first rise is at 2 ns
VCK CKS 0 pulse(0 {vddd} 2n 100p 100p 12.4n 25n)
RCK CKS CLK 50

* SHARED BLOCKS
XCK VDDD 0 CLK P1 P1E P2 P2E LC1 LC2 clkgen
XBI VDD 0 IBIAS VCMI IB1 IB2 IB3 IB4 IB5 IB6 IB7 P1 P2 VCM G1 G2 bias
* LADDERS
* Each fitted stage takes its levels from a ladder of its own, because the
* engine calibrates one stage at a time and a level DAC shared by three
* sampling stages did not settle within a phase. The second and third
* ladders have reference sources of their own, so that VREFP and VREFN carry
* one ladder's current as in the converter.
XLA VDD 0 VREFP VREFN LA4 LA3 LA2 LA1 LA0 0 0 0 T20 T12 T16 T24 T08 VCALAP VCALAN
+ FHAP FHAN FMAP FMAN FLAP FLAN ladder
VRPB VRPBS 0 0.8
RRPB VRPBS VREFPB 10
VRNB VRNBS 0 0.4
RRNB VRNBS VREFNB 10
XDRPB VREFPB 0 cap_cmim w=115u l=115u
XDRNB VREFNB 0 cap_cmim w=115u l=115u
XLB VDD 0 VREFPB VREFNB LB4 LB3 LB2 LB1 LB0 0 0 0 TB20 TB12 TB16 TB24 TB08 VCALBP VCALBN
+ FHBP FHBN FMBP FMBN FLBP FLBN ladder
VRPC VRPCS 0 0.8
RRPC VRPCS VREFPC 10
VRNC VRNCS 0 0.4
RRNC VRNCS VREFNC 10
XDRPC VREFPC 0 cap_cmim w=115u l=115u
XDRNC VREFNC 0 cap_cmim w=115u l=115u
XLC VDD 0 VREFPC VREFNC LC4 LC3 LC2 LC1 LC0 0 0 0 TC20 TC12 TC16 TC24 TC08 VCALCP VCALCN
+ FHCP FHCN FMCP FMCN FLCP FLCN ladder

* INPUT AT ZERO
VINP INPS 0 0.6
RINP INPS INP 50
VINN INNS 0 0.6
RINN INNS INN 50

* STAGE CELLS
* Each fitted cell keeps its input and its sub-DAC on its own ladder, so all
* three are measured at once. The fourth stage is stage 3's load and
* converts normally.
XS1 VDD VDDD 0 INP INN R1P R1N VREFP VREFN VCM VCMI IB1 T20 T12 VCALAP VCALAN
+ P1 P1E P2 LC1 G1 G2 VDDD VDDD D1H D1L stage1
XS2 VDD VDDD 0 R1P R1N R2P R2N VREFP VREFN VCM VCMI IB2 T20 T12 VCALBP VCALBN
+ P2 P2E P1 LC2 G2 G1 VDDD VDDD D2H D2L stage2
XS3 VDD VDDD 0 R2P R2N R3P R3N VREFP VREFN VCM VCMI IB3 T20 T12 VCALCP VCALCN
+ P1 P1E P2 LC1 G1 G2 VDDD VDDD D3H D3L stage3
XS4 VDD VDDD 0 R3P R3N R4P R4N VREFP VREFN VCM VCMI IB4 T20 T12 VCALCP VCALCN
+ P2 P2E P1 LC2 G2 G1 0 0 D4H D4L stage3
XLO1 LO1 D1H VDDD 0 sg13g2_inv_1
XLO2 LO2 D1L VDDD 0 sg13g2_inv_1
XLO3 LO3 D2H VDDD 0 sg13g2_inv_1
XLO4 LO4 D2L VDDD 0 sg13g2_inv_1
XLO5 LO5 D3H VDDD 0 sg13g2_inv_1
XLO6 LO6 D3L VDDD 0 sg13g2_inv_1
XLO7 LO7 D4H VDDD 0 sg13g2_inv_1
XLO8 LO8 D4L VDDD 0 sg13g2_inv_1

* LEVEL CODES
* Each bit is a PWL source through 50 ohm with 100 ps edges. For each level
* a ladder gives the idle code while its stage samples (zero input), then
* the level for that conversion's amplify phase and for the whole of the
* next conversion (both paths).
@CONTROLS@

* START
* The slow nodes are preset to their usual running values; two conversions
* of warm-up precede the first level.
.ic @PRESET@

.control
set num_threads=1
save @SAVES@ @STATESAVES@
tran 400p @STOP@n uic
if time[length(time)-1] < @STOP@n - 1n
  echo adc_fit: transient ended early
  quit 1
end
@STATE@
set wr_singlescale
set wr_vecnames
wrdata fit.txt @SAVES@
rusage cputime
.endc
.end
