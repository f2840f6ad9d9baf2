* obuf: behavioural stand-in for the loop bench, never part of the IP
.subckt obuf in out vdd vss
Ebuf out vss in vss 1
.ends obuf
