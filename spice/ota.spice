.subckt ota VDD VSS INP INN OUTP OUTN VCM IB GA GS scale=1

* BIAS MIRROR
* IB is 20 uA times scale, so VBP does not depend on scale
XMPB IB IB VDD VDD sg13_lv_pmos w={12u*scale} l=0.5u ng={4*scale}
* The bias block leaves the tail only 0.105 V of drain-source voltage, where it
* carries about 0.8 of the mirror ratio of 37, so about 0.6 mA
XMPT TAIL IB VDD VDD sg13_lv_pmos w={444u*scale} l=0.5u ng={148*scale}

* INPUT PAIR
* Gain is limited by this pair's output conductance at about 0.35 V
* drain-source. L 0.2u gives the best gain for an input capacitance near
* 110 fF. Bulk on TAIL, as in the VCMI replica of the bias block. Fingers stay
* at 5 um because the model gives a single finger over 10 um a wrong threshold.
XMP1 OUTN INP TAIL TAIL sg13_lv_pmos w={60u*scale} l=0.2u ng={12*scale}
XMP2 OUTP INN TAIL TAIL sg13_lv_pmos w={60u*scale} l=0.2u ng={12*scale}

* LOADS
* Long for output resistance. Their gates put about 1 pF on CMC.
XMN1 OUTN CMC VSS VSS sg13_lv_nmos w={24u*scale} l=2u ng={16*scale}
XMN2 OUTP CMC VSS VSS sg13_lv_nmos w={24u*scale} l=2u ng={16*scale}

* CMFB REFERENCE
* One load finger at about the load's current density. Fixed size because VBP
* does not depend on scale.
XMPR VBN IB VDD VDD sg13_lv_pmos w=12u l=0.5u ng=4
XMNR VBN VBN VSS VSS sg13_lv_nmos w=1.5u l=2u
* Holds VBN while RB is recharged
XCBN VBN VSS cap_cmim w=14u l=14u

* CMFB CAPACITORS
* Cc is 60 fF times scale and loads the outputs while amplifying. Cr is three
* times Cc, so each refresh moves CMC against the load gates' 1 pF quickly
* enough to start from either rail in about 300 ns.
XCCP OUTP CMC cap_cmim w={6.3u*sqrt(scale)} l={6.3u*sqrt(scale)}
XCCN OUTN CMC cap_cmim w={6.3u*sqrt(scale)} l={6.3u*sqrt(scale)}
XCRP AP RB cap_cmim w={10.9u*sqrt(scale)} l={10.9u*sqrt(scale)}
XCRN AN RB cap_cmim w={10.9u*sqrt(scale)} l={10.9u*sqrt(scale)}

* REFRESH WHILE AMPLIFYING
* GA and GS are gates boosted to about VCM + 0.9 VDD while this OTA amplifies
* and idles. VBN, CMC and RB sit within 0.1 V of VCM, so one boosted level
* serves every switch, and the bias block makes it once for all seven OTAs.
* Every switch scales with Cc and Cr. At a fixed 1 um the quarter-scale OTAs
* took four times the charge per farad and held their outputs 30 mV lower.
XSAP VCM GA AP VSS sg13_lv_nmos w={1u*scale} l=0.13u
XSAN VCM GA AN VSS sg13_lv_nmos w={1u*scale} l=0.13u
XSVB VBN GA RB VSS sg13_lv_nmos w={1u*scale} l=0.13u

* SHARE WHILE IDLE
* The outputs are shorted while idle, so AP and AN stay near VCM
XSOP OUTP GS AP VSS sg13_lv_nmos w={1u*scale} l=0.13u
XSON OUTN GS AN VSS sg13_lv_nmos w={1u*scale} l=0.13u
XSSH OUTP GS OUTN VSS sg13_lv_nmos w={1u*scale} l=0.13u
XSRB RB GS CMC VSS sg13_lv_nmos w={1u*scale} l=0.13u
* Half-size dummy on GA takes back the charge that XSRB leaves on CMC when it
* opens. Uncancelled, it moved the output common mode by 12 mV at scale 1.
* The kit's 0.15 um minimum makes it 20% large at scale 0.25.
XSCD CMC GA CMC VSS sg13_lv_nmos w={max(0.15u,0.5u*scale)} l=0.13u

.ends ota
