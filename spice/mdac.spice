* Flip-around MDAC with bottom-plate sampling, split Cs halves and the
* calibration multiplexers. TPP and TPN are the top plates (OTA inputs).
.include bootsw.spice
.subckt mdac VDD VDDD VSS VINP VINN TPP TPN OUTP OUTN VREFP VREFN VCMI
+ VCALP VCALN PS PSE PA GA CALIN CALDAC XL XLB XNL XNLB XH XHB XNH XNHB
+ scale=1 ncf=7 ncz=1
.param ws={scale*1u}
XC VDD VDDD VSS VINP VINN TPP TPN OUTP OUTN VREFP VREFN VCMI
+ VCALP VCALN PS PSE PA GA CALIN CALDAC XL XLB XNL XNLB XH XHB XNH XNHB
+ BSAP BSBP BZP BCFP BSAN BSBN BZN BCFN WIP WIN WCP WCN WFP WFN WDP WDN
+ mdac_core scale={scale} ncf={ncf} ncz={ncz}

* ESTIMATED WIRE AND PLATE LOADS
* Bottom plate to substrate about 5% of each capacitor, plus routing
CWSAP BSAP VSS {scale*20f}
CWSBP BSBP VSS {scale*20f}
CWCFP BCFP VSS {scale*30f}
CWSAN BSAN VSS {scale*20f}
CWSBN BSBN VSS {scale*20f}
CWZP BZP VSS {scale*5f}
CWZN BZN VSS {scale*5f}
CWCFN BCFN VSS {scale*30f}
CWTP TPP VSS {scale*10f}
CWTN TPN VSS {scale*10f}

* ISOLATED P-WELLS
* One isolbox for each bootstrap, as in bootsw. Sizes are estimates.
XWIP WIP VDD VSS isolbox w=9u l={6u+0.3*18*ws}
XWIN WIN VDD VSS isolbox w=9u l={6u+0.3*18*ws}
XWCP WCP VDD VSS isolbox w=9u l={6u+0.3*9*ws}
XWCN WCN VDD VSS isolbox w=9u l={6u+0.3*9*ws}
XWFP WFP VDD VSS isolbox w=9u l={6u+0.3*20*ws}
XWFN WFN VDD VSS isolbox w=9u l={6u+0.3*20*ws}
XWDP WDP VDD VSS isolbox w=9u l={6u+0.3*8*ws}
XWDN WDN VDD VSS isolbox w=9u l={6u+0.3*8*ws}
.ends mdac

* The devices alone, as drawn for stage 1, with the bottom plates and the
* bootstrap wells brought out for the loads above.
.subckt mdac_core VDD VDDD VSS VINP VINN TPP TPN OUTP OUTN VREFP VREFN VCMI
+ VCALP VCALN PS PSE PA GA CALIN CALDAC XL XLB XNL XNLB XH XHB XNH XNHB
+ BSAP BSBP BZP BCFP BSAN BSBN BZN BCFN WIP WIN WCP WCN WFP WFN WDP WDN
+ scale=1 ncf=7 ncz=1
* unit of 64 fF at stage 1, halved for stage 2, a quarter for stages 3 to 7
.param wu={6.53u*sqrt(scale)}
.param ws={scale*1u}
.param wb={sqrt(scale)*1u}
.param ncs={ncf+ncz}

* CAPACITORS
* All of Cs, Cz and Cf sample the input, so g is gamma1 (Cs + Cz + Cf)/Cf.
* Only Cs takes the sub-DAC, and Cs is Cf + Cz, so the sub-DAC step alpha1
* stays at g/2 whatever gamma1 is. Cs is split into two equal halves (A, B)
* so that D = 0 sends them to opposite references. Cz behaves as D = 0 in
* every conversion: the P and N plates are shorted while amplifying.
XCSAP TPP BSAP cap_cmim w={wu} l={wu*ncs/2}
XCSBP TPP BSBP cap_cmim w={wu} l={wu*ncs/2}
XCZP TPP BZP cap_cmim w={wu} l={wu*ncz}
XCFP TPP BCFP cap_cmim w={wu} l={wu*ncf}
XCSAN TPN BSAN cap_cmim w={wu} l={wu*ncs/2}
XCSBN TPN BSBN cap_cmim w={wu} l={wu*ncs/2}
XCZN TPN BZN cap_cmim w={wu} l={wu*ncz}
XCFN TPN BCFN cap_cmim w={wu} l={wu*ncf}

* PHASE GATING
XGS2 CKIN CALIN PS VDDD VSS sg13g2_nor2b_2
XGS3 CKCAL PS CALIN VDDD VSS sg13g2_and2_2
XGS5 CKDAC PA CALDAC VDDD VSS sg13g2_and2_2

* INPUT SAMPLING
* Every boot capacitor is about 7 um times the square root of the switch width
* on its gate, with the extra 0.13 um devices counted at a third because the
* bootstrap's own switch is 0.4 um long. 18u plus 2 x 10u keeps the stage-1
* path under 100 ohm at ss_cold.
XBIP VDD VSS CKIN VINP BCFP GIP WIP bootsw_core wsw={18*ws} cboot={35*wb}
XSIPA VINP GIP BSAP VSS sg13_lv_nmos w={10*ws} l=0.13u
XSIPB VINP GIP BSBP VSS sg13_lv_nmos w={10*ws} l=0.13u
XSIPZ VINP GIP BZP VSS sg13_lv_nmos w={2*ws} l=0.13u
XBIN VDD VSS CKIN VINN BCFN GIN WIN bootsw_core wsw={18*ws} cboot={35*wb}
XSINA VINN GIN BSAN VSS sg13_lv_nmos w={10*ws} l=0.13u
XSINB VINN GIN BSBN VSS sg13_lv_nmos w={10*ws} l=0.13u
XSINZ VINN GIN BZN VSS sg13_lv_nmos w={2*ws} l=0.13u

* LEVEL SAMPLING
XBCP VDD VSS CKCAL VCALP BCFP GCP WCP bootsw_core wsw={9*ws} cboot={24*wb}
XSCPA VCALP GCP BSAP VSS sg13_lv_nmos w={5*ws} l=0.13u
XSCPB VCALP GCP BSBP VSS sg13_lv_nmos w={5*ws} l=0.13u
XSCPZ VCALP GCP BZP VSS sg13_lv_nmos w={1*ws} l=0.13u
XBCN VDD VSS CKCAL VCALN BCFN GCN WCN bootsw_core wsw={9*ws} cboot={24*wb}
XSCNA VCALN GCN BSAN VSS sg13_lv_nmos w={5*ws} l=0.13u
XSCNB VCALN GCN BSBN VSS sg13_lv_nmos w={5*ws} l=0.13u
XSCNZ VCALN GCN BZN VSS sg13_lv_nmos w={1*ws} l=0.13u

* TOP PLATES
* VCMI sits near VSS, so plain NMOS opened by the early phase
XTPP TPP PSE VCMI VSS sg13_lv_nmos w={10*ws} l=0.13u ng={max(1,2*scale)}
XTPN TPN PSE VCMI VSS sg13_lv_nmos w={10*ws} l=0.13u ng={max(1,2*scale)}

* FLIP
* In the feedback loop, so its resistance shows up in settling only
XBFP VDD VSS PA OUTP BCFP GFP WFP bootsw_core wsw={20*ws} cboot={31*wb}
XBFN VDD VSS PA OUTN BCFN GFN WFN bootsw_core wsw={20*ws} cboot={31*wb}

* D = 0 PART
* The plates sit near VCM, so the OTA's CMFB gate, boosted to about
* VCM + 0.9 VDD in the amplify phase, opens this switch. It carries only Cz's
* charge, about 0.1 ns through it.
XSZ BZP GA BZN VSS sg13_lv_nmos w={max(0.5u,2*ws)} l=0.13u

* SUB-DAC
* Plain devices at the references: 16u and 24u measured 285 and 270 ohm at
* ss_cold, ten time constants of a stage-1 half in 1 ns. Fingers stay at 5 um
* or less because the model gives a wider finger a wrong threshold.
XRAPP BSAP XLB VREFP VDD sg13_lv_pmos w={24*ws} l=0.13u ng={max(1,ceil(24*scale/5))}
XRAPN BSAP XNL VREFN VSS sg13_lv_nmos w={16*ws} l=0.13u ng={max(1,ceil(16*scale/5))}
XRBPP BSBP XHB VREFP VDD sg13_lv_pmos w={24*ws} l=0.13u ng={max(1,ceil(24*scale/5))}
XRBPN BSBP XNH VREFN VSS sg13_lv_nmos w={16*ws} l=0.13u ng={max(1,ceil(16*scale/5))}
XRANN BSAN XL VREFN VSS sg13_lv_nmos w={16*ws} l=0.13u ng={max(1,ceil(16*scale/5))}
XRANP BSAN XNLB VREFP VDD sg13_lv_pmos w={24*ws} l=0.13u ng={max(1,ceil(24*scale/5))}
XRBNN BSBN XH VREFN VSS sg13_lv_nmos w={16*ws} l=0.13u ng={max(1,ceil(16*scale/5))}
XRBNP BSBN XNHB VREFP VDD sg13_lv_pmos w={24*ws} l=0.13u ng={max(1,ceil(24*scale/5))}

* LEVEL ON THE SUB-DAC PATH
XBDP VDD VSS CKDAC VCALP BSAP GDP WDP bootsw_core wsw={8*ws} cboot={23*wb}
XSDPB VCALP GDP BSBP VSS sg13_lv_nmos w={8*ws} l=0.13u
XBDN VDD VSS CKDAC VCALN BSAN GDN WDN bootsw_core wsw={8*ws} cboot={23*wb}
XSDNB VCALN GDN BSBN VSS sg13_lv_nmos w={8*ws} l=0.13u

.ends mdac_core
