* The leaf cells (stage1, stage2, stage3, flash2, ladder, bias, clkgen) come
* from the netlist that the deck includes before this file.
* The start-up engine drives the CAL_* lines. Each stays static through a
* conversion and changes on the clock edge that starts the sampling phase of
* the stage that takes it.
.subckt crest_adc VDD VDDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK
+ CAL_IN1 CAL_IN2 CAL_IN3 CAL_IN4 CAL_IN5 CAL_IN6 CAL_IN7 CAL_FLASH
+ CAL_DAC1 CAL_DAC2 CAL_DAC3 CAL_DAC4 CAL_DAC5 CAL_DAC6 CAL_DAC7
+ CAL_LEVEL4 CAL_LEVEL3 CAL_LEVEL2 CAL_LEVEL1 CAL_LEVEL0 CAL_SHIFT2 CAL_SHIFT1 CAL_SHIFT0
+ D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L D7H D7L F2 F1 F0

* REFERENCE DECOUPLING
* 20 pF each, from the reference pins' own cap_cmim
XDRP VREFP VSS cap_cmim w=115u l=115u
XDRN VREFN VSS cap_cmim w=115u l=115u
XDCM VCM VSS cap_cmim w=115u l=115u

* SHARED BLOCKS
XCK VDDD VSS CLK P1 P1E P2 P2E LC1 LC2 clkgen
XBI VDD VSS IBIAS VCMI IB1 IB2 IB3 IB4 IB5 IB6 IB7 P1 P2 VCM G1 G2 bias
XLD VDD VSS VREFP VREFN CAL_LEVEL4 CAL_LEVEL3 CAL_LEVEL2 CAL_LEVEL1 CAL_LEVEL0
+ CAL_SHIFT2 CAL_SHIFT1 CAL_SHIFT0 T20 T12 T16 T24 T08 VCALP VCALN FHP FHN FMP FMN FLP FLN ladder

* PIPELINE
XS1 VDD VDDD VSS VINP VINN R1P R1N VREFP VREFN VCM VCMI IB1 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 CAL_IN1 CAL_DAC1 D1H D1L stage1
XS2 VDD VDDD VSS R1P R1N R2P R2N VREFP VREFN VCM VCMI IB2 T20 T12 VCALP VCALN
+ P2 P2E P1 LC2 G2 G1 CAL_IN2 CAL_DAC2 D2H D2L stage2
XS3 VDD VDDD VSS R2P R2N R3P R3N VREFP VREFN VCM VCMI IB3 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 CAL_IN3 CAL_DAC3 D3H D3L stage3
XS4 VDD VDDD VSS R3P R3N R4P R4N VREFP VREFN VCM VCMI IB4 T20 T12 VCALP VCALN
+ P2 P2E P1 LC2 G2 G1 CAL_IN4 CAL_DAC4 D4H D4L stage3
XS5 VDD VDDD VSS R4P R4N R5P R5N VREFP VREFN VCM VCMI IB5 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 CAL_IN5 CAL_DAC5 D5H D5L stage3
XS6 VDD VDDD VSS R5P R5N R6P R6N VREFP VREFN VCM VCMI IB6 T20 T12 VCALP VCALN
+ P2 P2E P1 LC2 G2 G1 CAL_IN6 CAL_DAC6 D6H D6L stage3
XS7 VDD VDDD VSS R6P R6N R7P R7N VREFP VREFN VCM VCMI IB7 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 CAL_IN7 CAL_DAC7 D7H D7L stage3
XF VDD VDDD VSS R7P R7N VCALP VCALN P2 LC2 CAL_FLASH FHP FHN FMP FMN FLP FLN F2 F1 F0 flash2

.ends crest_adc
