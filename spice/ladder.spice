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
* complement, both static through each conversion. Two inverters a bit keep
* the leg switch gates off the engine's outputs.
XIL0 BB0 LEV0 VDD VSS sg13g2_inv_1
XIL1 BB1 LEV1 VDD VSS sg13g2_inv_1
XIL2 BB2 LEV2 VDD VSS sg13g2_inv_2
XIL3 BB3 LEV3 VDD VSS sg13g2_inv_4
XIL4 BB4 LEV4 VDD VSS sg13g2_inv_4
XIB0 B0 BB0 VDD VSS sg13g2_inv_1
XIB1 B1 BB1 VDD VSS sg13g2_inv_1
XIB2 B2 BB2 VDD VSS sg13g2_inv_2
XIB3 B3 BB3 VDD VSS sg13g2_inv_4
XIB4 B4 BB4 VDD VSS sg13g2_inv_4

* LEVEL DACS
* VCALP is VREFN + B/32 Vref and VCALN the mirror, VREFP - B/32 Vref.
* 0.85 kohm out lets a 1 pF load settle within the phase at ss_cold. A DAC
* whose legs all meet at its output draws Vref B (32 - B)/(1024 Rout) from
* the references, which depends on the level and not on the bit pattern.
XDCP VCALP VREFN VREFP VREFN VDD VSS LP4 LP3 LP2 LP1 LP0 BB4 BB3 BB2 BB1 BB0 ladder_dac
XDCN VCALN VREFP VREFP VREFN VDD VSS LN4 LN3 LN2 LN1 LN0 B4 B3 B2 B1 B0 ladder_dac

* LEVEL CURRENT BALANCE
* A resistor from P leg i to N leg j conducts when bits i and j are equal,
* and one from a leg to the far reference when its bit is 0. Conductances of
* 2^(i+j)/(512 Rout) and 2^i/(512 Rout) draw Vref (B - 16)^2/(512 Rout) over
* a constant, which holds the pair near 0.67 Vref/Rout at every code. Terms
* under 1/64 of the largest are left out (0.023 Vref/Rout of spread).
* The leg switches carry this current too, so the levels move by a few mV.
XRE34A LP3 LN4 VSS rppd w=1u l=26.19u
XRE34B LP4 LN3 VSS rppd w=1u l=26.19u
XRE24A LP2 LN4 VSS rppd w=0.5u l=26.51u
XRE24B LP4 LN2 VSS rppd w=0.5u l=26.51u
XRE14 LP4 LN1 VSS rppd w=0.5u l=26.51u
XRE23 LP2 LN3 VSS rppd w=0.5u l=26.51u
XRE04 LP0 LN4 VSS rppd w=0.5u l=53.29u
XRE13 LP3 LN1 VSS rppd w=0.5u l=53.29u
XRE03 LP0 LN3 VSS rppd w=0.5u l=106.85u
XRE12 LP2 LN1 VSS rppd w=0.5u l=106.85u
XRF4A LP4 VREFP VSS rppd w=0.5u l=106.85u
XRF4B LN4 VREFN VSS rppd w=0.5u l=106.85u
XRF3 LN3 VREFN VSS rppd w=0.5u l=106.85u

* SHIFT DECODE
* The flash ring takes VREFN at node p = 3 - j, which is (SH2, ~SH1, ~SH0)
* in binary. S<p> selects it and SB<p> is the complement.
XJB0 JB0 SH0 VDD VSS sg13g2_inv_1
XJB1 JB1 SH1 VDD VSS sg13g2_inv_1
XJB2 JB2 SH2 VDD VSS sg13g2_inv_1
XSB0 SB0 JB2 SH1 SH0 VDD VSS sg13g2_nand3_1
XSB1 SB1 JB2 SH1 JB0 VDD VSS sg13g2_nand3_1
XSB2 SB2 JB2 JB1 SH0 VDD VSS sg13g2_nand3_1
XSB3 SB3 JB2 JB1 JB0 VDD VSS sg13g2_nand3_1
XSB4 SB4 SH2 SH1 SH0 VDD VSS sg13g2_nand3_1
XSB5 SB5 SH2 SH1 JB0 VDD VSS sg13g2_nand3_1
XSB6 SB6 SH2 JB1 SH0 VDD VSS sg13g2_nand3_1
XSB7 SB7 SH2 JB1 JB0 VDD VSS sg13g2_nand3_1
XS0 S0 SB0 VDD VSS sg13g2_inv_1
XS1 S1 SB1 VDD VSS sg13g2_inv_1
XS2 S2 SB2 VDD VSS sg13g2_inv_1
XS3 S3 SB3 VDD VSS sg13g2_inv_1
XS4 S4 SB4 VDD VSS sg13g2_inv_1
XS5 S5 SB5 VDD VSS sg13g2_inv_1
XS6 S6 SB6 VDD VSS sg13g2_inv_1
XS7 S7 SB7 VDD VSS sg13g2_inv_1

* FLASH REFERENCE RING
* 64 segments of 250 ohm in a closed ring, switched onto VREFN at node p and
* onto VREFP at node p + 32. Its two halves run between the references in
* opposite senses: nodes 11, 19 and 27 sit (8 + j), (16 + j) and (24 + j)
* steps of Vref/32 above VREFN, and nodes 43, 51 and 59 as far below VREFP.
* The ring draws 0.1 mA whatever the shift.
XRR0 N1 N0 VSS rppd w=4u l=3.59u
XRR1 N2 N1 VSS rppd w=4u l=3.59u
XRR2 N3 N2 VSS rppd w=4u l=3.59u
XRR3 N4 N3 VSS rppd w=4u l=3.59u
XRR4 N5 N4 VSS rppd w=4u l=3.59u
XRR5 N6 N5 VSS rppd w=4u l=3.59u
XRR6 N7 N6 VSS rppd w=4u l=3.59u
XRR7 N8 N7 VSS rppd w=4u l=3.59u
XRR8 N9 N8 VSS rppd w=4u l=3.59u
XRR9 N10 N9 VSS rppd w=4u l=3.59u
XRR10 FLP N10 VSS rppd w=4u l=3.59u
XRR11 N12 FLP VSS rppd w=4u l=3.59u
XRR12 N13 N12 VSS rppd w=4u l=3.59u
XRR13 N14 N13 VSS rppd w=4u l=3.59u
XRR14 N15 N14 VSS rppd w=4u l=3.59u
XRR15 N16 N15 VSS rppd w=4u l=3.59u
XRR16 N17 N16 VSS rppd w=4u l=3.59u
XRR17 N18 N17 VSS rppd w=4u l=3.59u
XRR18 FMP N18 VSS rppd w=4u l=3.59u
XRR19 N20 FMP VSS rppd w=4u l=3.59u
XRR20 N21 N20 VSS rppd w=4u l=3.59u
XRR21 N22 N21 VSS rppd w=4u l=3.59u
XRR22 N23 N22 VSS rppd w=4u l=3.59u
XRR23 N24 N23 VSS rppd w=4u l=3.59u
XRR24 N25 N24 VSS rppd w=4u l=3.59u
XRR25 N26 N25 VSS rppd w=4u l=3.59u
XRR26 FHP N26 VSS rppd w=4u l=3.59u
XRR27 N28 FHP VSS rppd w=4u l=3.59u
XRR28 N29 N28 VSS rppd w=4u l=3.59u
XRR29 N30 N29 VSS rppd w=4u l=3.59u
XRR30 N31 N30 VSS rppd w=4u l=3.59u
XRR31 N32 N31 VSS rppd w=4u l=3.59u
XRR32 N33 N32 VSS rppd w=4u l=3.59u
XRR33 N34 N33 VSS rppd w=4u l=3.59u
XRR34 N35 N34 VSS rppd w=4u l=3.59u
XRR35 N36 N35 VSS rppd w=4u l=3.59u
XRR36 N37 N36 VSS rppd w=4u l=3.59u
XRR37 N38 N37 VSS rppd w=4u l=3.59u
XRR38 N39 N38 VSS rppd w=4u l=3.59u
XRR39 N40 N39 VSS rppd w=4u l=3.59u
XRR40 N41 N40 VSS rppd w=4u l=3.59u
XRR41 N42 N41 VSS rppd w=4u l=3.59u
XRR42 FLN N42 VSS rppd w=4u l=3.59u
XRR43 N44 FLN VSS rppd w=4u l=3.59u
XRR44 N45 N44 VSS rppd w=4u l=3.59u
XRR45 N46 N45 VSS rppd w=4u l=3.59u
XRR46 N47 N46 VSS rppd w=4u l=3.59u
XRR47 N48 N47 VSS rppd w=4u l=3.59u
XRR48 N49 N48 VSS rppd w=4u l=3.59u
XRR49 N50 N49 VSS rppd w=4u l=3.59u
XRR50 FMN N50 VSS rppd w=4u l=3.59u
XRR51 N52 FMN VSS rppd w=4u l=3.59u
XRR52 N53 N52 VSS rppd w=4u l=3.59u
XRR53 N54 N53 VSS rppd w=4u l=3.59u
XRR54 N55 N54 VSS rppd w=4u l=3.59u
XRR55 N56 N55 VSS rppd w=4u l=3.59u
XRR56 N57 N56 VSS rppd w=4u l=3.59u
XRR57 N58 N57 VSS rppd w=4u l=3.59u
XRR58 FHN N58 VSS rppd w=4u l=3.59u
XRR59 N60 FHN VSS rppd w=4u l=3.59u
XRR60 N61 N60 VSS rppd w=4u l=3.59u
XRR61 N62 N61 VSS rppd w=4u l=3.59u
XRR62 N63 N62 VSS rppd w=4u l=3.59u
XRR63 N0 N63 VSS rppd w=4u l=3.59u

* RING ENDS
* Each end carries both halves. Its resistance only scales the references
* (about 3% at ss_cold), because the selected end always sits at a reference.
XMN0 N0 S0 VREFN VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMN1 N1 S1 VREFN VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMN2 N2 S2 VREFN VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMN3 N3 S3 VREFN VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMN4 N4 S4 VREFN VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMN5 N5 S5 VREFN VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMN6 N6 S6 VREFN VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMN7 N7 S7 VREFN VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMP0 N32 SB0 VREFP VREFP sg13_lv_pmos w=80u l=0.13u ng=16
XMP1 N33 SB1 VREFP VREFP sg13_lv_pmos w=80u l=0.13u ng=16
XMP2 N34 SB2 VREFP VREFP sg13_lv_pmos w=80u l=0.13u ng=16
XMP3 N35 SB3 VREFP VREFP sg13_lv_pmos w=80u l=0.13u ng=16
XMP4 N36 SB4 VREFP VREFP sg13_lv_pmos w=80u l=0.13u ng=16
XMP5 N37 SB5 VREFP VREFP sg13_lv_pmos w=80u l=0.13u ng=16
XMP6 N38 SB6 VREFP VREFP sg13_lv_pmos w=80u l=0.13u ng=16
XMP7 N39 SB7 VREFP VREFP sg13_lv_pmos w=80u l=0.13u ng=16

* FLASH REFERENCE CAPACITORS
* 0.5 pF holds each reference against kickback; about 1 ns with the ring
XCDFHP FHP VSS cap_cmim w=18.3u l=18.3u
XCDFHN FHN VSS cap_cmim w=18.3u l=18.3u
XCDFMP FMP VSS cap_cmim w=18.3u l=18.3u
XCDFMN FMN VSS cap_cmim w=18.3u l=18.3u
XCDFLP FLP VSS cap_cmim w=18.3u l=18.3u
XCDFLN FLN VSS cap_cmim w=18.3u l=18.3u

.ends ladder

* 5-bit binary-weighted DAC. Leg i holds 2^i/32 of the conductance and is
* an inverter between VREFP and VREFN driven by G<i> (low puts it on VREFP).
* TERM (1/32) at VREFN with the inverted code on G gives VREFN + code/32 Vref;
* TERM at VREFP with the code itself gives VREFP - code/32 Vref.
.subckt ladder_dac OUT TERM VREFP VREFN VDD VSS L4 L3 L2 L1 L0 G4 G3 G2 G1 G0
* LEGS
* 1.7k to 27.2k; lengths fitted to the kit's rppd with its end resistance
XRL4 OUT L4 VSS rppd w=1u l=6.345u
XRL3 OUT L3 VSS rppd w=1u l=12.96u
XRL2 OUT L2 VSS rppd w=1u l=26.19u
XRL1 OUT L1 VSS rppd w=0.5u l=26.51u
XRL0 OUT L0 VSS rppd w=0.5u l=53.29u
XRT OUT TERM VSS rppd w=0.5u l=53.29u
* Widths follow the leg conductance, so every switch adds the same share.
* The PMOS wells sit on VREFP, which removes 0.4 V of back bias.
XP4 L4 G4 VREFP VREFP sg13_lv_pmos w=60u l=0.13u ng=12
XN4 L4 G4 VREFN VSS sg13_lv_nmos w=40u l=0.13u ng=8
XP3 L3 G3 VREFP VREFP sg13_lv_pmos w=30u l=0.13u ng=6
XN3 L3 G3 VREFN VSS sg13_lv_nmos w=20u l=0.13u ng=4
XP2 L2 G2 VREFP VREFP sg13_lv_pmos w=15u l=0.13u ng=3
XN2 L2 G2 VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2
XP1 L1 G1 VREFP VREFP sg13_lv_pmos w=7.5u l=0.13u ng=2
XN1 L1 G1 VREFN VSS sg13_lv_nmos w=5u l=0.13u
XP0 L0 G0 VREFP VREFP sg13_lv_pmos w=3.75u l=0.13u
XN0 L0 G0 VREFN VSS sg13_lv_nmos w=2.5u l=0.13u
.ends ladder_dac
