* quasi-static transfer of stage1, stage2 and the stage3 cell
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
* @WARMUP@ periods at 40 MHz, where the CMFB refreshes settle fastest, then
* @FREQUENCY@ MHz, slow enough that every residue has settled when the next
* stage samples it. 100 ps edges through 50 ohm.
@CLOCK@
RCK CKS CLK 50

* SHARED BLOCKS
XCK VDDD 0 CLK P1 P1E P2 P2E LC1 LC2 clkgen
XBI VDD 0 IBIAS VCMI IB1 IB2 IB3 IB4 IB5 IB6 IB7 P1 P2 VCM G1 G2 bias
XLD VDD 0 VREFP VREFN LV4 LV3 LV2 LV1 LV0 0 0 0 T20 T12 T16 T24 T08 VCALP VCALN
+ FHP FHN FMP FMN FLP FLN ladder

* LEVEL CODE
* Held at the idle code, as in normal conversion
@CONTROLS@

* INPUT
* One value a conversion, changed 1 ns into stage 1's amplify phase
@INPUT@
RINP INPS INP 50
RINN INNS INN 50

* STAGE CELLS
* Stage 1 drives stage 2, which drives the stage-3 cell. The fourth cell is
* the third one's load and is not read.
XS1 VDD VDDD 0 INP INN R1P R1N VREFP VREFN VCM VCMI IB1 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 0 0 D1H D1L stage1
XS2 VDD VDDD 0 R1P R1N R2P R2N VREFP VREFN VCM VCMI IB2 T20 T12 VCALP VCALN
+ P2 P2E P1 LC2 G2 G1 0 0 D2H D2L stage2
XS3 VDD VDDD 0 R2P R2N R3P R3N VREFP VREFN VCM VCMI IB3 T20 T12 VCALP VCALN
+ P1 P1E P2 LC1 G1 G2 0 0 D3H D3L stage3
XS4 VDD VDDD 0 R3P R3N R4P R4N VREFP VREFN VCM VCMI IB4 T20 T12 VCALP VCALN
+ P2 P2E P1 LC2 G2 G1 0 0 D4H D4L stage3
XLO1 LO1 D1H VDDD 0 sg13g2_inv_1
XLO2 LO2 D1L VDDD 0 sg13g2_inv_1
XLO3 LO3 D2H VDDD 0 sg13g2_inv_1
XLO4 LO4 D2L VDDD 0 sg13g2_inv_1
XLO5 LO5 D3H VDDD 0 sg13g2_inv_1
XLO6 LO6 D3L VDDD 0 sg13g2_inv_1
XLO7 LO7 D4H VDDD 0 sg13g2_inv_1
XLO8 LO8 D4L VDDD 0 sg13g2_inv_1

* START
* The run starts from preset values under uic, because an operating point
* with the latches and the switched-capacitor CMFB took minutes of gmin
* stepping. The kit's MOS models start with no charge, so a preset on a node
* that only gates hold is lost at the first step. These sources pull the
* bias, the OTAs' nodes and the top plates to the start deck's operating
* point and let go at 1.5 ns, before the clock's first edge.
@HOLDS@
.ic @PRESET@

.control
set num_threads=1
save @SAVES@
tran 400p @STOP@n uic
if time[length(time)-1] < @STOP@n - 1n
  echo model_transfer: transient ended early
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata transfer.txt @SAVES@
.endc
.end
