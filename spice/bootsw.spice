.subckt bootsw VDD VSS CLK IN OUT G wsw=10u cboot=22u

* CLOCK CHAIN
* CLKD and CLKDB lag CLK by two and three gate delays. They release the
* bottom plate late at turn-on and start the gate discharge late at turn-off.
XMPI1 CLKB CLK VDD VDD sg13_lv_pmos w={max(1u,wsw/10)} l=0.13u
XMNI1 CLKB CLK VSS VSS sg13_lv_nmos w={max(0.5u,wsw/20)} l=0.13u
XMPI2 CLKD CLKB VDD VDD sg13_lv_pmos w={max(2u,wsw/5)} l=0.13u
XMNI2 CLKD CLKB VSS VSS sg13_lv_nmos w={max(1u,wsw/10)} l=0.13u
XMPI3 CLKDB CLKD VDD VDD sg13_lv_pmos w={max(1u,wsw/10)} l=0.13u
XMNI3 CLKDB CLKD VSS VSS sg13_lv_nmos w={max(0.5u,wsw/20)} l=0.13u

* BOOT CAPACITOR
* A side of about 7 um times sqrt(wsw/1um) keeps Vgs near 0.93 VDD with the
* switch alone on G. Other switches hung on G add to the width under that root.
XCB TOP BOT cap_cmim w={cboot} l={cboot}

* BOTTOM PLATE TO VSS
* XMNBA grounds BOT slowly at turn-off so that G can follow TOP down through
* XMPG; below 4 um of switch it grows longer rather than narrower. XMNBB holds
* BOT while G first charges and carries the whole gate charging current, so it
* is as wide as the switch and 8 um at least.
XMNBA BOT CLKB VSS VSS sg13_lv_nmos w={max(0.5u,wsw/8)} l={max(0.13u,0.52u*1u/wsw)}
XMNBB BOT CLKDB VSS VSS sg13_lv_nmos w={max(8u,wsw)} l=0.13u

* TOP PLATE TO VDD
XMPT TOP G VDD TOP sg13_lv_pmos w={max(0.5u,wsw/10)} l=0.13u

* GATE DISCHARGE
* XMNG3 waits for CLKDB, by which time BOT is low and G has fallen to about
* VDD. While the switch is on, XMNG1 holds IN plus a threshold (1.24 V at
* ss_cold), more than VDD there but less than the 1.32 V of ff_cold.
XMNG1 G VDD GD1 VSS sg13_lv_nmos w={max(0.5u,wsw/4)} l=0.13u
XMNG2 GD1 CLKB GD2 VSS sg13_lv_nmos w={max(0.5u,wsw/4)} l=0.13u
XMNG3 GD2 CLKDB VSS VSS sg13_lv_nmos w={max(0.5u,wsw/4)} l=0.13u

* BOOST
* XMPP1 and XMPP2 release P at once on turn-on but pull it up only after CLKD
* falls, and XMNP1 holds P at BOT while G is high, so XMPG stays on while BOT
* drops at turn-off.
XMPG G P TOP TOP sg13_lv_pmos w={max(2u,wsw/2)} l=0.13u
XMNP1 P G BOT VSS sg13_lv_nmos w={max(0.5u,wsw/10)} l=0.13u
XMNP2 P CLK BOT VSS sg13_lv_nmos w={max(0.5u,wsw/40)} l=0.13u
XMPP1 PP CLK VDD VDD sg13_lv_pmos w={max(0.5u,wsw/20)} l=0.13u
XMPP2 P CLKD PP VDD sg13_lv_pmos w={max(0.5u,wsw/20)} l=0.13u
XMNIN BOT G IN VSS sg13_lv_nmos w={max(0.5u,wsw/8)} l=0.13u

* SWITCH
* L is 0.4 um because at minimum length the body effect spreads the
* on-resistance by about 20% over 0.35 to 0.85 V at ss_cold; at 0.4 um the
* spread is near its long-channel floor. Fingers stay within the model's
* 10 um width.
XMSW IN G OUT VSS sg13_lv_nmos w={wsw} l=0.4u ng={max(1,ceil(wsw/10u))}

.ends bootsw
