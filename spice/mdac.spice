* Flip-around MDAC with bottom-plate sampling, split Cs halves and the
* calibration multiplexers. TPP and TPN are the top plates (OTA inputs).
.include bootsw.spice
.subckt mdac VDD VDDD VSS VINP VINN TPP TPN OUTP OUTN VREFP VREFN VCM VCMI
+ VCALP VCALN PS PSE PA CALIN CALZ CALDAC XL XLB XNL XNLB XH XHB XNH XNHB
+ scale=1 ncs=9 ncf=8
* unit of 60 fF at stage 1, halved for stage 2, a quarter for stages 3 to 7
.param wu={6.3246u*sqrt(scale)}
.param ws={scale*1u}
.param wb={sqrt(scale)*1u}

* CAPACITORS
* Cs is split into two equal halves (A, B) so that D = 0 sends them to
* opposite references. ncs and ncf are in units and set the ratio with the
* OTA's Cgd counted in Cf.
XCSAP TPP BSAP cap_cmim w={wu} l={wu*ncs/2}
XCSBP TPP BSBP cap_cmim w={wu} l={wu*ncs/2}
XCFP TPP BCFP cap_cmim w={wu} l={wu*ncf}
XCSAN TPN BSAN cap_cmim w={wu} l={wu*ncs/2}
XCSBN TPN BSBN cap_cmim w={wu} l={wu*ncs/2}
XCFN TPN BCFN cap_cmim w={wu} l={wu*ncf}

* ESTIMATED WIRE AND PLATE LOADS
* Bottom plate to substrate about 5% of each capacitor, plus routing
CWSAP BSAP VSS {scale*20f}
CWSBP BSBP VSS {scale*20f}
CWCFP BCFP VSS {scale*30f}
CWSAN BSAN VSS {scale*20f}
CWSBN BSBN VSS {scale*20f}
CWCFN BCFN VSS {scale*30f}
CWTP TPP VSS {scale*10f}
CWTN TPN VSS {scale*10f}

* PHASE GATING
XGS1 SELN CALIN CALZ VDDD VSS sg13g2_or2_1
XGS2 CKIN SELN PS VDDD VSS sg13g2_nor2b_2
XGS3 CKCAL PS CALIN VDDD VSS sg13g2_and2_2
XGS4 CKZ PS CALZ VDDD VSS sg13g2_and2_2
XGS5 CKDAC PA CALDAC VDDD VSS sg13g2_and2_2
XGS6 CKFL PA VDDD VSS sg13g2_buf_2

* INPUT SAMPLING
* Every boot capacitor is about 7 um times the square root of the switch width
* on its gate, with the extra 0.13 um devices counted at a third because the
* bootstrap's own switch is 0.4 um long. 18u plus 2 x 10u keeps the stage-1
* path under 100 ohm at ss_cold.
XBIP VDD VSS CKIN VINP BCFP GIP bootsw wsw={18*ws} cboot={35*wb}
XSIPA VINP GIP BSAP VSS sg13_lv_nmos w={10*ws} l=0.13u
XSIPB VINP GIP BSBP VSS sg13_lv_nmos w={10*ws} l=0.13u
XBIN VDD VSS CKIN VINN BCFN GIN bootsw wsw={18*ws} cboot={35*wb}
XSINA VINN GIN BSAN VSS sg13_lv_nmos w={10*ws} l=0.13u
XSINB VINN GIN BSBN VSS sg13_lv_nmos w={10*ws} l=0.13u

* LEVEL SAMPLING
XBCP VDD VSS CKCAL VCALP BCFP GCP bootsw wsw={9*ws} cboot={24*wb}
XSCPA VCALP GCP BSAP VSS sg13_lv_nmos w={5*ws} l=0.13u
XSCPB VCALP GCP BSBP VSS sg13_lv_nmos w={5*ws} l=0.13u
XBCN VDD VSS CKCAL VCALN BCFN GCN bootsw wsw={9*ws} cboot={24*wb}
XSCNA VCALN GCN BSAN VSS sg13_lv_nmos w={5*ws} l=0.13u
XSCNB VCALN GCN BSBN VSS sg13_lv_nmos w={5*ws} l=0.13u

* ZERO SAMPLING
* Both sides sample VCM through one boosted gate
XBZ VDD VSS CKZ VCM BCFP GZ bootsw wsw={5*ws} cboot={25*wb}
XSZPA VCM GZ BSAP VSS sg13_lv_nmos w={5*ws} l=0.13u
XSZPB VCM GZ BSBP VSS sg13_lv_nmos w={5*ws} l=0.13u
XSZNF VCM GZ BCFN VSS sg13_lv_nmos w={5*ws} l=0.13u
XSZNA VCM GZ BSAN VSS sg13_lv_nmos w={5*ws} l=0.13u
XSZNB VCM GZ BSBN VSS sg13_lv_nmos w={5*ws} l=0.13u

* TOP PLATES
* VCMI sits near VSS, so plain NMOS opened by the early phase
XTPP TPP PSE VCMI VSS sg13_lv_nmos w={10*ws} l=0.13u ng={max(1,2*scale)}
XTPN TPN PSE VCMI VSS sg13_lv_nmos w={10*ws} l=0.13u ng={max(1,2*scale)}

* FLIP
* In the feedback loop, so its resistance shows up in settling only
XBFP VDD VSS CKFL OUTP BCFP GFP bootsw wsw={20*ws} cboot={31*wb}
XBFN VDD VSS CKFL OUTN BCFN GFN bootsw wsw={20*ws} cboot={31*wb}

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
XBDP VDD VSS CKDAC VCALP BSAP GDP bootsw wsw={8*ws} cboot={23*wb}
XSDPB VCALP GDP BSBP VSS sg13_lv_nmos w={8*ws} l=0.13u
XBDN VDD VSS CKDAC VCALN BSAN GDN bootsw wsw={8*ws} cboot={23*wb}
XSDNB VCALN GDN BSBN VSS sg13_lv_nmos w={8*ws} l=0.13u

.ends mdac
