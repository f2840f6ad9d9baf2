* lpf: behavioural stand-in for the loop bench, never part of the IP; preset is ignored
.subckt lpf cp vctrl preset vmid vdd vss
R1 cp n1 16k
C1 n1 vss 4.1p
C2 cp vss 260f
R3 cp vctrl 49k
C3 vctrl vss 13f
.ends lpf
