* whole converter at 40 MHz, residue common modes in normal conversion
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/crest_adc.spice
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

* CLOCK
* 40 MHz, 100 ps edges through 50 ohm; its first rise is at 2 ns
VCK CKS 0 pulse(0 {vddd} 2n 100p 100p 12.4n 25n)
RCK CKS CLK 50

* INPUT
* One value a conversion over plus and minus 0.9 Vref, changed 1 ns into
* stage 1's amplify phase
@INPUT@
RINP INPS INP 50
RINN INNS INN 50

* CONVERTER
XADC VDD VDDD 0 INP INN VREFP VREFN VCM IBIAS CLK
+ CI1 CI2 CI3 CI4 CI5 CI6 CI7 CF CD1 CD2 CD3 CD4 CD5 CD6 CD7
+ CL4 CL3 CL2 CL1 CL0 CH2 CH1 CH0
+ D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L D7H D7L F2 F1 F0 crest_adc
@LOADS@

* CALIBRATION LINES
* Idle, with no stage on the ladder, the idle level code and no flash shift
@CONTROLS@

* START
* Preset values under uic, as in the transfer deck. Until 1.5 ns the slow
* nodes are pulled to the start deck's operating point and each output to
* the common mode that it settles to at tt. The later stages' CMFB settles
* over the first conversions.
@HOLDS@
.ic @PRESET@

.control
set num_threads=1
save @SAVES@
tran 400p @STOP@n uic
if time[length(time)-1] < @STOP@n - 1n
  echo model_converter: transient ended early
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata converter.txt @SAVES@
.endc
.end
