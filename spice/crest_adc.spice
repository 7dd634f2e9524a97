* CREST-PIPE converter: seven 1.5-bit stages, a 2-bit flash, the calibration
* ladder, bias and clocks.
.include stage1.spice
.include stage2.spice
.include stage3.spice
.include flash2.spice
.include ladder.spice
.include bias.spice
.include clkgen.spice
.include calctl.spice
.subckt crest_adc VDD VDDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK
+ CAL_EN CAL_STAGE2 CAL_STAGE1 CAL_STAGE0 CAL_PATH1 CAL_PATH0
+ CAL_LEVEL3 CAL_LEVEL2 CAL_LEVEL1 CAL_LEVEL0 CAL_SHIFT2 CAL_SHIFT1 CAL_SHIFT0
+ D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L D7H D7L F2 F1 F0

* REFERENCE DECOUPLING
* 20 pF each, from the reference pins' own cap_cmim
XDRP VREFP VSS cap_cmim w=115u l=115u
XDRN VREFN VSS cap_cmim w=115u l=115u
XDCM VCM VSS cap_cmim w=115u l=115u

* SHARED BLOCKS
XCK VDDD VSS CLK P1 P1E P2 P2E LC1 LC2 clkgen
XBI VDD VSS IBIAS VCMI IB1 IB2 IB3 IB4 IB5 IB6 IB7 P1 P2 VCM G1 G2 bias
XCC VDDD VSS CAL_EN CAL_STAGE2 CAL_STAGE1 CAL_STAGE0 CAL_PATH1 CAL_PATH0
+ CALIN1 CALIN2 CALIN3 CALIN4 CALIN5 CALIN6 CALIN7 CALF
+ CALZ1 CALZ2 CALZ3 CALZ4 CALZ5 CALZ6 CALZ7
+ CALDAC1 CALDAC2 CALDAC3 CALDAC4 CALDAC5 CALDAC6 CALDAC7 LSEL calctl
XLM LCLK P1 P2 LSEL VDDD VSS sg13g2_mux2_1
XLD VDD VSS VREFP VREFN P1 P2 LCLK CAL_EN CAL_LEVEL0 CAL_LEVEL1 CAL_LEVEL2 CAL_LEVEL3
+ CAL_SHIFT0 CAL_SHIFT1 CAL_SHIFT2 T20 T12 T16 T24 T08 VCALP VCALN FHP FHN FMP FMN FLP FLN ladder

* PIPELINE
XS1 VDD VDDD VSS VINP VINN R1P R1N VREFP VREFN VCM VCMI IB1 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 CALIN1 CALZ1 CALDAC1 D1H D1L stage1
XS2 VDD VDDD VSS R1P R1N R2P R2N VREFP VREFN VCM VCMI IB2 T20 T12 VCALP VCALN
+ P2 P2E P1 LC2 G2 G1 CALIN2 CALZ2 CALDAC2 D2H D2L stage2
XS3 VDD VDDD VSS R2P R2N R3P R3N VREFP VREFN VCM VCMI IB3 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 CALIN3 CALZ3 CALDAC3 D3H D3L stage3
XS4 VDD VDDD VSS R3P R3N R4P R4N VREFP VREFN VCM VCMI IB4 T20 T12 VCALP VCALN
+ P2 P2E P1 LC2 G2 G1 CALIN4 CALZ4 CALDAC4 D4H D4L stage3
XS5 VDD VDDD VSS R4P R4N R5P R5N VREFP VREFN VCM VCMI IB5 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 CALIN5 CALZ5 CALDAC5 D5H D5L stage3
XS6 VDD VDDD VSS R5P R5N R6P R6N VREFP VREFN VCM VCMI IB6 T20 T12 VCALP VCALN
+ P2 P2E P1 LC2 G2 G1 CALIN6 CALZ6 CALDAC6 D6H D6L stage3
XS7 VDD VDDD VSS R6P R6N R7P R7N VREFP VREFN VCM VCMI IB7 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 CALIN7 CALZ7 CALDAC7 D7H D7L stage3
XF VDD VDDD VSS R7P R7N VCALP VCALN P2 LC2 CALF FHP FHN FMP FMN FLP FLN F2 F1 F0 flash2

.ends crest_adc
