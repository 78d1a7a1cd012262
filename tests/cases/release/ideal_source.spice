* A detector with an ideal source, which the reader refuses
.subckt detector vdd valid vss
vbias valid vss 0.5
.ends detector
