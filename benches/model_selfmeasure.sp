* self-measurement of stage1 at 40 MHz with stage2 as its load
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
XLD VDD 0 VREFP VREFN CL4 CL3 CL2 CL1 CL0 0 0 0 T20 T12 T16 T24 T08 VCALP VCALN
+ FHP FHN FMP FMN FLP FLN ladder

* CALIBRATION LINES
* Stage 1 keeps its input and its sub-DAC on the ladder. Each level takes
* two conversions: the idle code while stage 1 samples (zero input, level on
* the sub-DAC), then the level on both paths.
@CONTROLS@

* INPUT AT ZERO
* Only stage 1's comparators see it
VINP INPS 0 0.6
VINN INNS 0 0.6
RINP INPS INP 50
RINN INNS INN 50

* STAGE CELLS
XS1 VDD VDDD 0 INP INN R1P R1N VREFP VREFN VCM VCMI IB1 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 CI1 CD1 D1H D1L stage1
XS2 VDD VDDD 0 R1P R1N R2P R2N VREFP VREFN VCM VCMI IB2 T20 T12 VCALP VCALN
+ P2 P2E P1 LC2 G2 G1 0 0 D2H D2L stage2
XLO1 LO1 D1H VDDD 0 sg13g2_inv_1
XLO2 LO2 D1L VDDD 0 sg13g2_inv_1
XLO3 LO3 D2H VDDD 0 sg13g2_inv_1
XLO4 LO4 D2L VDDD 0 sg13g2_inv_1

* START
* Preset values under uic, with the slow nodes pulled to the start deck's
* operating point until 1.5 ns, as in the transfer deck
@HOLDS@
.ic @PRESET@

.control
set num_threads=1
save @SAVES@
tran 400p @STOP@n uic
if time[length(time)-1] < @STOP@n - 1n
  echo model_selfmeasure: transient ended early
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata selfmeasure.txt @SAVES@
.endc
.end
