.subckt bias VDD VSS IBIAS VCMI IB1 IB2 IB3 IB4 IB5 IB6 IB7 P1 P2 VCM G1 G2

* INPUT DIODE
* Unit finger 1u/4u at 5 uA. The high overdrive keeps the sinks within 3% while
* their drains move from 0.48 V to 0.82 V over supply and corner.
XMD IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=4

* OTA BIAS SINKS
* 20 uA for the stage-1 OTA, 10 uA for stage 2, 5 uA for stages 3 to 7
XM1 IB1 IBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=4
XM2 IB2 IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=2
XM3 IB3 IBIAS VSS VSS sg13_lv_nmos w=1u l=4u
XM4 IB4 IBIAS VSS VSS sg13_lv_nmos w=1u l=4u
XM5 IB5 IBIAS VSS VSS sg13_lv_nmos w=1u l=4u
XM6 IB6 IBIAS VSS VSS sg13_lv_nmos w=1u l=4u
XM7 IB7 IBIAS VSS VSS sg13_lv_nmos w=1u l=4u

* VCMI REPLICA
* VCMI sits one input-pair VSG below VDD minus 0.105 V, so every OTA tail keeps
* the same headroom at any supply and corner and the input pair gets the rest.
* XMR runs at the input pair's current density (5 uA/um at L 0.2u) with its
* bulk on its source like the pair.
XRT VDD XT VSS rppd w=1u l=21u                 $ 5.5 kOhm, 0.11 V at 20 uA
XMR VCMI VCMI XT XT sg13_lv_pmos w=4u l=0.2u
XMS VCMI IBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=4

* VCMI DECOUPLING
* About 2 pF against the charge that the top-plate switches draw
XCV VCMI VSS cap_cmim w=36u l=36u

* CMFB GATES
* G1 and G2 are VCM plus about 0.9 VDD during P1 and P2, for the CMFB
* switches of all seven OTAs: 7 x 4 um of gate and about 100 fF of wire on
* each, hence the large boot capacitor.
XBG1 VDD VSS P1 VCM G1 gateboost
XBG2 VDD VSS P2 VCM G2 gateboost
CWG1 G1 VSS 100f
CWG2 G2 VSS 100f

.ends bias

* Gate booster of bootsw without its switch. Its level needs no flatness, so
* its NMOS sit on the substrate: at ff_cold the isolated p-well's diode of a
* bootsw here stopped the whole-converter transient (timestep too small).
.subckt gateboost VDD VSS CLK IN G

* CLOCK INVERTER
XMPI CLKB CLK VDD VDD sg13_lv_pmos w=2.3u l=0.13u
XMNI CLKB CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* BOOT CAPACITOR
XCB TOP BOT cap_cmim w=52u l=52u

* PRECHARGE
XMNB BOT CLKB VSS VSS sg13_lv_nmos w=14u l=0.13u
XMPT TOP G VDD TOP sg13_lv_pmos w=7u l=0.13u

* BOOST
XMPP P CLK VDD VDD sg13_lv_pmos w=2.3u l=0.13u
XMNP P CLK BOT VSS sg13_lv_nmos w=7u l=0.13u
XMPG G P TOP TOP sg13_lv_pmos w=14u l=0.13u ng=2
XMNIN IN G BOT VSS sg13_lv_nmos w=9.3u l=0.13u

* GATE DISCHARGE
XMNG G P BOT VSS sg13_lv_nmos w=9.3u l=0.13u

.ends gateboost
