* bias: behavioural stand-in for the loop bench, never part of the IP
.subckt bias en preset nbias pbias vmid vlo vhi vdd vss
Emid vmid vss vdd vss 0.5
Elo vlo vss vdd vss 0.25
Ehi vhi vss vdd vss 0.75
Rn nbias vss 1meg
Rp pbias vdd 1meg
.ends bias
