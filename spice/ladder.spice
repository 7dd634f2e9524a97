.subckt ladder VDD VSS VREFP VREFN LEV4 LEV3 LEV2 LEV1 LEV0 SH2 SH1 SH0
+ T20 T12 T16 T24 T08 VCALP VCALN FHP FHN FMP FMN FLP FLN

* RESISTOR STRING
* 32 segments of 125 ohm, 0.1 mA from the references
XR1 TAP1 VREFN VSS rppd w=4u l=1.66u
XR2 TAP2 TAP1 VSS rppd w=4u l=1.66u
XR3 TAP3 TAP2 VSS rppd w=4u l=1.66u
XR4 TAP4 TAP3 VSS rppd w=4u l=1.66u
XR5 TAP5 TAP4 VSS rppd w=4u l=1.66u
XR6 TAP6 TAP5 VSS rppd w=4u l=1.66u
XR7 TAP7 TAP6 VSS rppd w=4u l=1.66u
XR8 TAP8 TAP7 VSS rppd w=4u l=1.66u
XR9 TAP9 TAP8 VSS rppd w=4u l=1.66u
XR10 TAP10 TAP9 VSS rppd w=4u l=1.66u
XR11 TAP11 TAP10 VSS rppd w=4u l=1.66u
XR12 TAP12 TAP11 VSS rppd w=4u l=1.66u
XR13 TAP13 TAP12 VSS rppd w=4u l=1.66u
XR14 TAP14 TAP13 VSS rppd w=4u l=1.66u
XR15 TAP15 TAP14 VSS rppd w=4u l=1.66u
XR16 TAP16 TAP15 VSS rppd w=4u l=1.66u
XR17 TAP17 TAP16 VSS rppd w=4u l=1.66u
XR18 TAP18 TAP17 VSS rppd w=4u l=1.66u
XR19 TAP19 TAP18 VSS rppd w=4u l=1.66u
XR20 TAP20 TAP19 VSS rppd w=4u l=1.66u
XR21 TAP21 TAP20 VSS rppd w=4u l=1.66u
XR22 TAP22 TAP21 VSS rppd w=4u l=1.66u
XR23 TAP23 TAP22 VSS rppd w=4u l=1.66u
XR24 TAP24 TAP23 VSS rppd w=4u l=1.66u
XR25 TAP25 TAP24 VSS rppd w=4u l=1.66u
XR26 TAP26 TAP25 VSS rppd w=4u l=1.66u
XR27 TAP27 TAP26 VSS rppd w=4u l=1.66u
XR28 TAP28 TAP27 VSS rppd w=4u l=1.66u
XR29 TAP29 TAP28 VSS rppd w=4u l=1.66u
XR30 TAP30 TAP29 VSS rppd w=4u l=1.66u
XR31 TAP31 TAP30 VSS rppd w=4u l=1.66u
XR32 VREFP TAP31 VSS rppd w=4u l=1.66u

* THRESHOLD TAPS
* 2 kohm and 2 pF filter comparator kickback; nothing else draws from them
XRFT20 TAP20 T20 VSS rppd w=1u l=7.5u
XCFT20 T20 VSS cap_cmim w=36.5u l=36.5u
XRFT12 TAP12 T12 VSS rppd w=1u l=7.5u
XCFT12 T12 VSS cap_cmim w=36.5u l=36.5u
XRFT16 TAP16 T16 VSS rppd w=1u l=7.5u
XCFT16 T16 VSS cap_cmim w=36.5u l=36.5u
XRFT24 TAP24 T24 VSS rppd w=1u l=7.5u
XCFT24 T24 VSS cap_cmim w=36.5u l=36.5u
XRFT08 TAP8 T08 VSS rppd w=1u l=7.5u
XCFT08 T08 VSS cap_cmim w=36.5u l=36.5u

* CODE BUFFERS
* The engine sets LEV to the level DACs' code B (16 + k, or 16 - k for a
* negative level, 16 when idle) and SH to the flash shift j in two's
* complement, both static through each conversion. Two inverters a bit drive
* the wide leg switches and keep that load off the engine's outputs.
XIL0 BB0 LEV0 VDD VSS sg13g2_inv_1
XIL1 BB1 LEV1 VDD VSS sg13g2_inv_1
XIL2 BB2 LEV2 VDD VSS sg13g2_inv_1
XIL3 BB3 LEV3 VDD VSS sg13g2_inv_1
XIL4 BB4 LEV4 VDD VSS sg13g2_inv_1
XIB0 B0 BB0 VDD VSS sg13g2_inv_1
XIB1 B1 BB1 VDD VSS sg13g2_inv_1
XIB2 B2 BB2 VDD VSS sg13g2_inv_1
XIB3 B3 BB3 VDD VSS sg13g2_inv_1
XIB4 B4 BB4 VDD VSS sg13g2_inv_1

* LEVEL DACS
* VCALP is VREFN + B/32 Vref and VCALN the mirror, VREFP - B/32 Vref. R of
* 1 kohm keeps the output resistance near 1 kohm with the switches.
XDCP VCALP VREFN VREFP VREFN VDD VSS BB4 BB3 BB2 BB1 BB0 ladder_dac r=1 sw=10
XDCN VCALN VREFP VREFP VREFN VDD VSS B4 B3 B2 B1 B0 ladder_dac r=1 sw=10

* SHIFT CODE
* Codes 24 + j, 16 + j and 8 + j are (1, ~j2, j2, j1, j0), (~j2, j2, j2, j1,
* j0) and (0, ~j2, j2, j1, j0); the N references are the mirror codes.
XJB0 JB0 SH0 VDD VSS sg13g2_inv_1
XJB1 JB1 SH1 VDD VSS sg13g2_inv_1
XJB2 JB2 SH2 VDD VSS sg13g2_inv_1
XJ0 J0 JB0 VDD VSS sg13g2_inv_1
XJ1 J1 JB1 VDD VSS sg13g2_inv_1
XJ2 J2 JB2 VDD VSS sg13g2_inv_1

* FLASH REFERENCE DACS
* They feed comparator gates only, so 4 kohm legs save current. The shift
* changes every conversion in calibration, so 0.5 pF each keeps the time
* constant near 1 ns while holding them against kickback.
XDHP FHP VREFN VREFP VREFN VDD VSS VSS J2 JB2 JB1 JB0 ladder_dac r=2 sw=10
XDHN FHN VREFP VREFP VREFN VDD VSS VDD JB2 J2 J1 J0 ladder_dac r=2 sw=10
XDMP FMP VREFN VREFP VREFN VDD VSS J2 JB2 JB2 JB1 JB0 ladder_dac r=2 sw=10
XDMN FMN VREFP VREFP VREFN VDD VSS JB2 J2 J2 J1 J0 ladder_dac r=2 sw=10
XDLP FLP VREFN VREFP VREFN VDD VSS VDD J2 JB2 JB1 JB0 ladder_dac r=2 sw=10
XDLN FLN VREFP VREFP VREFN VDD VSS VSS JB2 J2 J1 J0 ladder_dac r=2 sw=10
XCDFHP FHP VSS cap_cmim w=18.3u l=18.3u
XCDFHN FHN VSS cap_cmim w=18.3u l=18.3u
XCDFMP FMP VSS cap_cmim w=18.3u l=18.3u
XCDFMN FMN VSS cap_cmim w=18.3u l=18.3u
XCDFLP FLP VSS cap_cmim w=18.3u l=18.3u
XCDFLN FLN VSS cap_cmim w=18.3u l=18.3u

.ends ladder

* 5-bit R-2R DAC. Each leg is an inverter between VREFP and VREFN driven by
* G: low puts the leg on VREFP, high on VREFN. TERM at VREFN gives
* VREFN + code/32 Vref with the legs driven by the inverted code; TERM at
* VREFP with the code itself gives the mirror, VREFP - code/32 Vref.
.subckt ladder_dac OUT TERM VREFP VREFN VDD VSS G4 G3 G2 G1 G0 r=1 sw=10
XRT N0 TERM VSS rppd w={1u/sqrt(r)} l={7.5u*sqrt(r)}
XR01 N0 N1 VSS rppd w={1u/sqrt(r)} l={3.7u*sqrt(r)}
XR12 N1 N2 VSS rppd w={1u/sqrt(r)} l={3.7u*sqrt(r)}
XR23 N2 N3 VSS rppd w={1u/sqrt(r)} l={3.7u*sqrt(r)}
XR34 N3 OUT VSS rppd w={1u/sqrt(r)} l={3.7u*sqrt(r)}
XRL0 N0 L0 VSS rppd w={1u/sqrt(r)} l={7.5u*sqrt(r)}
XRL1 N1 L1 VSS rppd w={1u/sqrt(r)} l={7.5u*sqrt(r)}
XRL2 N2 L2 VSS rppd w={1u/sqrt(r)} l={7.5u*sqrt(r)}
XRL3 N3 L3 VSS rppd w={1u/sqrt(r)} l={7.5u*sqrt(r)}
XRL4 OUT L4 VSS rppd w={1u/sqrt(r)} l={7.5u*sqrt(r)}
* plain devices at the references: 10u NMOS measured 457 ohm at ss_cold
XP0 L0 G0 VREFP VDD sg13_lv_pmos w={1.5u*sw} l=0.13u
XN0 L0 G0 VREFN VSS sg13_lv_nmos w={1u*sw} l=0.13u
XP1 L1 G1 VREFP VDD sg13_lv_pmos w={1.5u*sw} l=0.13u
XN1 L1 G1 VREFN VSS sg13_lv_nmos w={1u*sw} l=0.13u
XP2 L2 G2 VREFP VDD sg13_lv_pmos w={1.5u*sw} l=0.13u
XN2 L2 G2 VREFN VSS sg13_lv_nmos w={1u*sw} l=0.13u
XP3 L3 G3 VREFP VDD sg13_lv_pmos w={1.5u*sw} l=0.13u
XN3 L3 G3 VREFN VSS sg13_lv_nmos w={1u*sw} l=0.13u
XP4 L4 G4 VREFP VDD sg13_lv_pmos w={1.5u*sw} l=0.13u
XN4 L4 G4 VREFN VSS sg13_lv_nmos w={1u*sw} l=0.13u
.ends ladder_dac
