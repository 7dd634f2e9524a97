.subckt bootsw VDD VSS CLK IN OUT G wsw=10u cboot=22u
X1 VDD VSS CLK IN OUT G BOT bootsw_core wsw={wsw} cboot={cboot}

* ISOLATED P-WELL
* XMSW, XMNIN, XMNP and XMNG sit in one isolbox whose p-well is BOT and whose
* ring is at VDD. Magic does not extract it, so the drawn stage 1 uses
* bootsw_core and leaves these diodes out. Its size is an estimate.
XISO BOT VDD VSS isolbox w=9u l={6u+0.3*wsw}
.ends bootsw

.subckt bootsw_core VDD VSS CLK IN OUT G BOT wsw=10u cboot=22u

* CLOCK INVERTER
* The pull-down is minimum size on purpose. CLKB then falls slowly under the
* load of XMNB, which keeps BOT at VSS while G takes its first charge from the
* capacitor; a fast CLKB let BOT dip below VSS at turn-on.
XMPI CLKB CLK VDD VDD sg13_lv_pmos w={max(0.5u,wsw/12)} l=0.13u
XMNI CLKB CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* BOOT CAPACITOR
XCB TOP BOT cap_cmim w={cboot} l={cboot}

* PRECHARGE
* XMPT also feeds G from VDD at the start of turn-on, before it is shut by G.
XMNB BOT CLKB VSS VSS sg13_lv_nmos w={max(1u,wsw/2)} l=0.13u
XMPT TOP G VDD TOP sg13_lv_pmos w={max(0.5u,wsw/4)} l=0.13u

* BOOST
* P is pulled to BOT, never to VSS, so XMPG sees at most the capacitor
* voltage. XMPP is small so that P rises slowly at turn-off and XMPG keeps G
* on TOP while BOT is pulled down.
XMPP P CLK VDD VDD sg13_lv_pmos w={max(0.3u,wsw/12)} l=0.13u
XMNP P CLK BOT BOT sg13_lv_nmos w={max(0.5u,wsw/4)} l=0.13u
XMPG G P TOP TOP sg13_lv_pmos w={max(1u,wsw/2)} l=0.13u ng={ceil(wsw/20u)}
XMNIN IN G BOT BOT sg13_lv_nmos w={max(0.5u,wsw/3)} l=0.13u

* GATE DISCHARGE
* G is discharged into BOT rather than VSS, so it can never fall below the
* bottom plate and leave more than VDD across XMPT or XMPG.
XMNG G P BOT BOT sg13_lv_nmos w={max(0.5u,wsw/3)} l=0.13u

* SWITCH
* The body is BOT, which is IN while the switch is on and VSS while it is
* off, so the threshold does not move with the signal. L stays 0.4 um so that
* the boot capacitors sized in mdac.spice still fit the gate load.
XMSW IN G OUT BOT sg13_lv_nmos w={wsw} l=0.4u ng={max(1,ceil(wsw/10u))}

.ends bootsw_core
