.include stage.spice
.subckt stage2 VDD VDDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IB T20 T12
+ VCALP VCALN PS PSE PA LC GS GA CALIN CALDAC DH DL
X1 VDD VDDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IB T20 T12
+ VCALP VCALN PS PSE PA LC GS GA CALIN CALDAC DH DL stage scale=0.5
.ends stage2
