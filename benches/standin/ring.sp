* ring: behavioural stand-in for the loop bench, never part of the IP
* f = fband(b) + kvco (vctrl - vdd/2); the phase is integrated on a 1 F capacitor in cycles.
.subckt ring vctrl b4 b3 b2 b1 b0 out vdd vss
.param f0 = 5.0e9 fstep = 0.2e9 kvco = 2.0e9
Bcode code 0 V = 16*(v(b4)>0.35) + 8*(v(b3)>0.35) + 4*(v(b2)>0.35) + 2*(v(b1)>0.35) + (v(b0)>0.35)
Bfreq 0 phase I = f0 + fstep*v(code) + kvco*(v(vctrl) - 0.5*v(vdd))
Cphase phase 0 1
Bout out vss V = v(vdd)*(0.5 + 0.5*tanh(8*sin(2*pi*v(phase))))
.ends ring
