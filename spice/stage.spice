* One 1.5-bit stage: MDAC, residue amplifier, two comparators at plus and
* minus Vref/4 and the decode. Odd stages get PS = P1, even stages PS = P2;
* GS and GA are the CMFB gates boosted in PS and PA.
.include mdac.spice
.include ota.spice
.include cmp.spice
.include decode.spice
.subckt stage VDD VDDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IB T20 T12
+ VCALP VCALN PS PSE PA LC GS GA CALIN CALDAC DH DL scale=1 ncf=7 ncz=1

* MDAC AND AMPLIFIER
* OUTP follows INP, so the P-side top plate goes to INN for negative feedback
* and the residue keeps the sign of the input.
XM VDD VDDD VSS VINP VINN TPP TPN VOUTP VOUTN VREFP VREFN VCMI VCALP VCALN
+ PS PSE PA GA CALIN CALDAC XL XLB XNL XNLB XH XHB XNH XNHB mdac scale={scale} ncf={ncf} ncz={ncz}
XA VDD VSS TPN TPP VOUTP VOUTN VCM IB GA GS ota scale={scale}

* SUB-ADC
XCH VDD VSS LC VINP VINN T20 T12 CHP CHN cmp
XCL VDD VSS LC VINP VINN T12 T20 CLP CLN cmp
XD VDDD VSS CHP CHN CLP CLN PA CALDAC DH DL XL XLB XNL XNLB XH XHB XNH XNHB decode

.ends stage
