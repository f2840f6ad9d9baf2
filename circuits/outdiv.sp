* outdiv: output divider, divide by 1 to 16 of the ring clock, glitch-free ratio changes
* The synchroniser samples div2, div1, div0 and droop on the rising edge of in.

.subckt outdiv in div2 div1 div0 droop ack out vdd vss

* clock buffer
* Five fins on in keep obuf's extra load near half a fF. clk drives 18 TSPC flops (72 fins).
Nc1p clkb in vdd vdd pmos_rvt l=20n nfin=5
Nc1n clkb in vss vss nmos_rvt l=20n nfin=5
* sized for a fanout near three on clk
Nc2p clk clkb vdd vdd pmos_rvt l=20n nfin=16
Nc2n clk clkb vss vss nmos_rvt l=20n nfin=14

* doubling request, asynchronous OR of div2 and droop
* one fin, these levels move at the reference rate
Norn0 dblb div2 vss vss nmos_rvt l=20n nfin=1
Norn1 dblb droop vss vss nmos_rvt l=20n nfin=1
Norp0 dblb div2 or_0 vdd pmos_rvt l=20n nfin=1
Norp1 or_0 droop vdd vdd pmos_rvt l=20n nfin=1
Nor2p dbl dblb vdd vdd pmos_rvt l=20n nfin=1
Nor2n dbl dblb vss vss nmos_rvt l=20n nfin=1

* two-flop synchronisers and a third stage for the stability check
* Each path then changes on a rising edge of in, and the divide-by-1 gate on a falling one.
xsr1a div1 clk r1a vdd vss outdiv_dff
xsb1 r1a clk b1 vdd vss outdiv_dff
xsc1 b1 clk c1 vdd vss outdiv_dff
xsr0a div0 clk r0a vdd vss outdiv_dff
xsb0 r0a clk b0 vdd vss outdiv_dff
xsc0 b0 clk c0 vdd vss outdiv_dff
xsrda dbl clk rda vdd vss outdiv_dff
xsbd rda clk bd vdd vss outdiv_dff
xscd bd clk cd vdd vss outdiv_dff

* complements, one fin (static levels)
Nib1p b1n b1 vdd vdd pmos_rvt l=20n nfin=1
Nib1n b1n b1 vss vss nmos_rvt l=20n nfin=1
Nib0p b0n b0 vdd vdd pmos_rvt l=20n nfin=1
Nib0n b0n b0 vss vss nmos_rvt l=20n nfin=1
Nibdp bdn bd vdd vdd pmos_rvt l=20n nfin=1
Nibdn bdn bd vss vss nmos_rvt l=20n nfin=1
Nic1p c1n c1 vdd vdd pmos_rvt l=20n nfin=1
Nic1n c1n c1 vss vss nmos_rvt l=20n nfin=1
Nic0p c0n c0 vdd vdd pmos_rvt l=20n nfin=1
Nic0n c0n c0 vss vss nmos_rvt l=20n nfin=1
Nicdp cdn cd vdd vdd pmos_rvt l=20n nfin=1
Nicdn cdn cd vss vss nmos_rvt l=20n nfin=1

* stable: the synchronised code equals the one a cycle before
* The bits of a code can reach the synchroniser output one clk cycle apart. Turning a path on
* waits until the code has held for a cycle, so a mixed code never starts a faster path.
Nqb1an eq1 b1 c1 vss nmos_rvt l=20n nfin=1
Nqb1ap eq1 b1n c1 vdd pmos_rvt l=20n nfin=1
Nqb1bn eq1 b1n c1n vss nmos_rvt l=20n nfin=1
Nqb1bp eq1 b1 c1n vdd pmos_rvt l=20n nfin=1
Nqb0an eq0 b0 c0 vss nmos_rvt l=20n nfin=1
Nqb0ap eq0 b0n c0 vdd pmos_rvt l=20n nfin=1
Nqb0bn eq0 b0n c0n vss nmos_rvt l=20n nfin=1
Nqb0bp eq0 b0 c0n vdd pmos_rvt l=20n nfin=1
Nqbdan eqd bd cd vss nmos_rvt l=20n nfin=1
Nqbdap eqd bdn cd vdd pmos_rvt l=20n nfin=1
Nqbdbn eqd bdn cdn vss nmos_rvt l=20n nfin=1
Nqbdbp eqd bd cdn vdd pmos_rvt l=20n nfin=1
Nstp0 stn eq1 vdd vdd pmos_rvt l=20n nfin=1
Nstp1 stn eq0 vdd vdd pmos_rvt l=20n nfin=1
Nstp2 stn eqd vdd vdd pmos_rvt l=20n nfin=1
Nstn0 stn eq1 st_0 vss nmos_rvt l=20n nfin=1
Nstn1 st_0 eq0 st_1 vss nmos_rvt l=20n nfin=1
Nstn2 st_1 eqd vss vss nmos_rvt l=20n nfin=1

* base code with the base bits stable, without the doubling bit, for the doubled terms
* Droop leaves x0 to x3 in place, so a doubled path waits for no stable check: at divide by 1 the
* divide-by-2 gate starts a cycle earlier, and at ss with doubled wire load h1 rose 1.2 T after cd,
* too late for gate 4. d early gives the base ratio doubled, never a faster path.
* one fin, static levels like the stable check
Nsbp0 sbn eq1 vdd vdd pmos_rvt l=20n nfin=1
Nsbp1 sbn eq0 vdd vdd pmos_rvt l=20n nfin=1
Nsbn0 sbn eq1 sb_0 vss nmos_rvt l=20n nfin=1
Nsbn1 sb_0 eq0 vss vss nmos_rvt l=20n nfin=1
Nx0n0 x0 b1 vss vss nmos_rvt l=20n nfin=1
Nx0n1 x0 b0 vss vss nmos_rvt l=20n nfin=1
Nx0n2 x0 sbn vss vss nmos_rvt l=20n nfin=1
Nx0p0 x0 b1 x0_0 vdd pmos_rvt l=20n nfin=1
Nx0p1 x0_0 b0 x0_1 vdd pmos_rvt l=20n nfin=1
Nx0p2 x0_1 sbn vdd vdd pmos_rvt l=20n nfin=1
Nisbp sb sbn vdd vdd pmos_rvt l=20n nfin=1
Nisbn sb sbn vss vss nmos_rvt l=20n nfin=1
Nx1p0 x1n b1n vdd vdd pmos_rvt l=20n nfin=1
Nx1p1 x1n b0 vdd vdd pmos_rvt l=20n nfin=1
Nx1p2 x1n sb vdd vdd pmos_rvt l=20n nfin=1
Nx1n0 x1n b1n x1_0 vss nmos_rvt l=20n nfin=1
Nx1n1 x1_0 b0 x1_1 vss nmos_rvt l=20n nfin=1
Nx1n2 x1_1 sb vss vss nmos_rvt l=20n nfin=1
Nx2p0 x2n b1 vdd vdd pmos_rvt l=20n nfin=1
Nx2p1 x2n b0n vdd vdd pmos_rvt l=20n nfin=1
Nx2p2 x2n sb vdd vdd pmos_rvt l=20n nfin=1
Nx2n0 x2n b1 x2_0 vss nmos_rvt l=20n nfin=1
Nx2n1 x2_0 b0n x2_1 vss nmos_rvt l=20n nfin=1
Nx2n2 x2_1 sb vss vss nmos_rvt l=20n nfin=1
Nx3p0 x3n b1 vdd vdd pmos_rvt l=20n nfin=1
Nx3p1 x3n b0 vdd vdd pmos_rvt l=20n nfin=1
Nx3p2 x3n sb vdd vdd pmos_rvt l=20n nfin=1
Nx3n0 x3n b1 x3_0 vss nmos_rvt l=20n nfin=1
Nx3n1 x3_0 b0 x3_1 vss nmos_rvt l=20n nfin=1
Nx3n2 x3_1 sb vss vss nmos_rvt l=20n nfin=1

* base ratio one-hot, gated by stable
Nh0n0 h0 b1 vss vss nmos_rvt l=20n nfin=1
Nh0n1 h0 b0 vss vss nmos_rvt l=20n nfin=1
Nh0n2 h0 stn vss vss nmos_rvt l=20n nfin=1
Nh0p0 h0 b1 h0_0 vdd pmos_rvt l=20n nfin=1
Nh0p1 h0_0 b0 h0_1 vdd pmos_rvt l=20n nfin=1
Nh0p2 h0_1 stn vdd vdd pmos_rvt l=20n nfin=1
Nh1n0 h1 b1 vss vss nmos_rvt l=20n nfin=1
Nh1n1 h1 b0n vss vss nmos_rvt l=20n nfin=1
Nh1n2 h1 stn vss vss nmos_rvt l=20n nfin=1
Nh1p0 h1 b1 h1_0 vdd pmos_rvt l=20n nfin=1
Nh1p1 h1_0 b0n h1_1 vdd pmos_rvt l=20n nfin=1
Nh1p2 h1_1 stn vdd vdd pmos_rvt l=20n nfin=1
Nh2n0 h2 b1n vss vss nmos_rvt l=20n nfin=1
Nh2n1 h2 b0 vss vss nmos_rvt l=20n nfin=1
Nh2n2 h2 stn vss vss nmos_rvt l=20n nfin=1
Nh2p0 h2 b1n h2_0 vdd pmos_rvt l=20n nfin=1
Nh2p1 h2_0 b0 h2_1 vdd pmos_rvt l=20n nfin=1
Nh2p2 h2_1 stn vdd vdd pmos_rvt l=20n nfin=1
Nh3n0 h3 b1n vss vss nmos_rvt l=20n nfin=1
Nh3n1 h3 b0n vss vss nmos_rvt l=20n nfin=1
Nh3n2 h3 stn vss vss nmos_rvt l=20n nfin=1
Nh3p0 h3 b1n h3_0 vdd pmos_rvt l=20n nfin=1
Nh3p1 h3_0 b0n h3_1 vdd pmos_rvt l=20n nfin=1
Nh3p2 h3_1 stn vdd vdd pmos_rvt l=20n nfin=1

* hold: a doubled path is enabled only once the base path has dropped a rising edge
* k is the doubled term of the next path's enable: the base code (x), the base gate off, and for
* gates 4 and 8, which can close in the middle of their bit's low phase, the base bit high (the
* dropped edge has passed) or the doubled gate already on (which holds k). Gate 2 closes only on
* the edge where q0 rises, so k1 needs neither. The doubled path then starts at its next rising
* edge, two or three base periods after the last base one.
* One fin. m2, m3, k2 and k3 are lvt with m on the output side of k's stack, as in the counter:
* at divide by 4 the doubled gate has two cycles after q1 rises to take k2.
Nk1p0 k1 g2 k1_0 vdd pmos_rvt l=20n nfin=1
Nk1p1 k1_0 x1n vdd vdd pmos_rvt l=20n nfin=1
Nk1n0 k1 x1n vss vss nmos_rvt l=20n nfin=1
Nk1n1 k1 g2 vss vss nmos_rvt l=20n nfin=1
Nm2p0 m2 q1 m2_0 vdd pmos_lvt l=20n nfin=1
Nm2p1 m2_0 g8 vdd vdd pmos_lvt l=20n nfin=1
Nm2n0 m2 q1 vss vss nmos_lvt l=20n nfin=1
Nm2n1 m2 g8 vss vss nmos_lvt l=20n nfin=1
Nk2p0 k2 m2 k2_0 vdd pmos_lvt l=20n nfin=1
Nk2p1 k2_0 g4 k2_1 vdd pmos_lvt l=20n nfin=1
Nk2p2 k2_1 x2n vdd vdd pmos_lvt l=20n nfin=1
Nk2n0 k2 x2n vss vss nmos_lvt l=20n nfin=1
Nk2n1 k2 g4 vss vss nmos_lvt l=20n nfin=1
Nk2n2 k2 m2 vss vss nmos_lvt l=20n nfin=1
Nm3p0 m3 q2 m3_0 vdd pmos_lvt l=20n nfin=1
Nm3p1 m3_0 g16 vdd vdd pmos_lvt l=20n nfin=1
Nm3n0 m3 q2 vss vss nmos_lvt l=20n nfin=1
Nm3n1 m3 g16 vss vss nmos_lvt l=20n nfin=1
Nk3p0 k3 m3 k3_0 vdd pmos_lvt l=20n nfin=1
Nk3p1 k3_0 g8 k3_1 vdd pmos_lvt l=20n nfin=1
Nk3p2 k3_1 x3n vdd vdd pmos_lvt l=20n nfin=1
Nk3n0 k3 x3n vss vss nmos_lvt l=20n nfin=1
Nk3n1 k3 g8 vss vss nmos_lvt l=20n nfin=1
Nk3n2 k3 m3 vss vss nmos_lvt l=20n nfin=1

* path enables, the base index moved up one while doubled
Ne1n en1 bdn h0 vss nmos_rvt l=20n nfin=1
Ne1p en1 bd h0 vdd pmos_rvt l=20n nfin=1
Ne1z en1 bd vss vss nmos_rvt l=20n nfin=1
Ne2an en2 bd x0 vss nmos_rvt l=20n nfin=1
Ne2ap en2 bdn x0 vdd pmos_rvt l=20n nfin=1
Ne2bn en2 bdn h1 vss nmos_rvt l=20n nfin=1
Ne2bp en2 bd h1 vdd pmos_rvt l=20n nfin=1
Ne4an en4 bd k1 vss nmos_rvt l=20n nfin=1
Ne4ap en4 bdn k1 vdd pmos_rvt l=20n nfin=1
Ne4bn en4 bdn h2 vss nmos_rvt l=20n nfin=1
Ne4bp en4 bd h2 vdd pmos_rvt l=20n nfin=1
Ne8an en8 bd k2 vss nmos_rvt l=20n nfin=1
Ne8ap en8 bdn k2 vdd pmos_rvt l=20n nfin=1
Ne8bn en8 bdn h3 vss nmos_rvt l=20n nfin=1
Ne8bp en8 bd h3 vdd pmos_rvt l=20n nfin=1
Ne16n en16 bd k3 vss nmos_rvt l=20n nfin=1
Ne16p en16 bdn k3 vdd pmos_rvt l=20n nfin=1
Ne16z en16 bdn vss vss nmos_rvt l=20n nfin=1

* down counter, bit k toggles when the bits below are all low
* so each rising edge of a slower bit comes with rising edges of every faster bit
* complements and the toggle terms, one fin
* lvt here and in the selection gates: these paths start at a counter bit's slow falling edge.
* With rvt and doubled wire load at ss, z2 rose only to 0.55 V before clk and bit 2 never toggled.
Niq0p q0n q0 vdd vdd pmos_lvt l=20n nfin=1
Niq0n q0n q0 vss vss nmos_lvt l=20n nfin=1
Niq1p q1n q1 vdd vdd pmos_lvt l=20n nfin=1
Niq1n q1n q1 vss vss nmos_lvt l=20n nfin=1
Niq2p q2n q2 vdd vdd pmos_lvt l=20n nfin=1
Niq2n q2n q2 vss vss nmos_lvt l=20n nfin=1
Niq3p q3n q3 vdd vdd pmos_lvt l=20n nfin=1
Niq3n q3n q3 vss vss nmos_lvt l=20n nfin=1
Nz2n0 z2 q0 vss vss nmos_lvt l=20n nfin=1
Nz2n1 z2 q1 vss vss nmos_lvt l=20n nfin=1
Nz2p0 z2 q0 z2_0 vdd pmos_lvt l=20n nfin=1
Nz2p1 z2_0 q1 vdd vdd pmos_lvt l=20n nfin=1
Niz2p z2n z2 vdd vdd pmos_lvt l=20n nfin=1
Niz2n z2n z2 vss vss nmos_lvt l=20n nfin=1
Nz3n0 z3 q0 vss vss nmos_lvt l=20n nfin=1
Nz3n1 z3 q1 vss vss nmos_lvt l=20n nfin=1
Nz3n2 z3 q2 vss vss nmos_lvt l=20n nfin=1
Nz3p0 z3 q0 z3_0 vdd pmos_lvt l=20n nfin=1
Nz3p1 z3_0 q1 z3_1 vdd pmos_lvt l=20n nfin=1
Nz3p2 z3_1 q2 vdd vdd pmos_lvt l=20n nfin=1
Niz3p z3n z3 vdd vdd pmos_lvt l=20n nfin=1
Niz3n z3n z3 vss vss nmos_lvt l=20n nfin=1
Nt1an d1 q0 q1 vss nmos_lvt l=20n nfin=1
Nt1ap d1 q0n q1 vdd pmos_lvt l=20n nfin=1
Nt1bn d1 q0n q1n vss nmos_lvt l=20n nfin=1
Nt1bp d1 q0 q1n vdd pmos_lvt l=20n nfin=1
Nt2an d2 z2 q2n vss nmos_lvt l=20n nfin=1
Nt2ap d2 z2n q2n vdd pmos_lvt l=20n nfin=1
Nt2bn d2 z2n q2 vss nmos_lvt l=20n nfin=1
Nt2bp d2 z2 q2 vdd pmos_lvt l=20n nfin=1
Nt3an d3 z3 q3n vss nmos_lvt l=20n nfin=1
Nt3ap d3 z3n q3n vdd pmos_lvt l=20n nfin=1
Nt3bn d3 z3n q3 vss nmos_lvt l=20n nfin=1
Nt3bp d3 z3 q3 vdd pmos_lvt l=20n nfin=1
xq0 q0n clk q0 vdd vss outdiv_dff
xq1 d1 clk q1 vdd vss outdiv_dff
xq2 d2 clk q2 vdd vss outdiv_dff
xq3 d3 clk q3 vdd vss outdiv_dff

* path gates
* A gate follows its enable only in a cycle that its path's bit is low, so a path stops or
* starts with a whole high phase.
Nmg2an mg2 q0 g2 vss nmos_rvt l=20n nfin=1
Nmg2ap mg2 q0n g2 vdd pmos_rvt l=20n nfin=1
Nmg2bn mg2 q0n en2 vss nmos_rvt l=20n nfin=1
Nmg2bp mg2 q0 en2 vdd pmos_rvt l=20n nfin=1
xg2 mg2 clk g2 vdd vss outdiv_dff
Nmg4an mg4 q1 g4 vss nmos_rvt l=20n nfin=1
Nmg4ap mg4 q1n g4 vdd pmos_rvt l=20n nfin=1
Nmg4bn mg4 q1n en4 vss nmos_rvt l=20n nfin=1
Nmg4bp mg4 q1 en4 vdd pmos_rvt l=20n nfin=1
xg4 mg4 clk g4 vdd vss outdiv_dff
Nmg8an mg8 q2 g8 vss nmos_rvt l=20n nfin=1
Nmg8ap mg8 q2n g8 vdd pmos_rvt l=20n nfin=1
Nmg8bn mg8 q2n en8 vss nmos_rvt l=20n nfin=1
Nmg8bp mg8 q2 en8 vdd pmos_rvt l=20n nfin=1
xg8 mg8 clk g8 vdd vss outdiv_dff
Nmg16an mg16 q3 g16 vss nmos_rvt l=20n nfin=1
Nmg16ap mg16 q3n g16 vdd pmos_rvt l=20n nfin=1
Nmg16bn mg16 q3n en16 vss nmos_rvt l=20n nfin=1
Nmg16bp mg16 q3 en16 vdd pmos_rvt l=20n nfin=1
xg16 mg16 clk g16 vdd vss outdiv_dff

* selected divided clock, one cycle ahead of out, one fin, lvt like the counter
Nng2p0 ng2 q0 vdd vdd pmos_lvt l=20n nfin=1
Nng2p1 ng2 g2 vdd vdd pmos_lvt l=20n nfin=1
Nng2n0 ng2 q0 ng2_0 vss nmos_lvt l=20n nfin=1
Nng2n1 ng2_0 g2 vss vss nmos_lvt l=20n nfin=1
Nng4p0 ng4 q1 vdd vdd pmos_lvt l=20n nfin=1
Nng4p1 ng4 g4 vdd vdd pmos_lvt l=20n nfin=1
Nng4n0 ng4 q1 ng4_0 vss nmos_lvt l=20n nfin=1
Nng4n1 ng4_0 g4 vss vss nmos_lvt l=20n nfin=1
Nng8p0 ng8 q2 vdd vdd pmos_lvt l=20n nfin=1
Nng8p1 ng8 g8 vdd vdd pmos_lvt l=20n nfin=1
Nng8n0 ng8 q2 ng8_0 vss nmos_lvt l=20n nfin=1
Nng8n1 ng8_0 g8 vss vss nmos_lvt l=20n nfin=1
Nng16p0 ng16 q3 vdd vdd pmos_lvt l=20n nfin=1
Nng16p1 ng16 g16 vdd vdd pmos_lvt l=20n nfin=1
Nng16n0 ng16 q3 ng16_0 vss nmos_lvt l=20n nfin=1
Nng16n1 ng16_0 g16 vss vss nmos_lvt l=20n nfin=1
* two-fin n stack, four in series
Nsp0 s ng2 vdd vdd pmos_lvt l=20n nfin=1
Nsp1 s ng4 vdd vdd pmos_lvt l=20n nfin=1
Nsp2 s ng8 vdd vdd pmos_lvt l=20n nfin=1
Nsp3 s ng16 vdd vdd pmos_lvt l=20n nfin=1
Nsn0 s ng2 s_0 vss nmos_lvt l=20n nfin=2
Nsn1 s_0 ng4 s_1 vss nmos_lvt l=20n nfin=2
Nsn2 s_1 ng8 s_2 vss nmos_lvt l=20n nfin=2
Nsn3 s_2 ng16 vss vss nmos_lvt l=20n nfin=2

* retiming flop, static for the duty cycle
* It is clocked two inverters after clk. s falls a flop, a NAND2 and a NAND4 after clk, and with
* doubled wire load at ss it came after clkb had shut the master's n pass device (clkb leads clk),
* so the flop kept s high. rclk rises 0.17 T after clk at ss and 9 GHz, and 0.1 T after it at ff
* and 11.5 GHz, where s first moves 0.29 T after clk, so hold is safe. Both edges of div still
* come from one edge of rclk.
* two fins: each clock pin of the flop takes five fins, and four-fin inverters gave too little skew
Nrc1p rclkb clk vdd vdd pmos_rvt l=20n nfin=2
Nrc1n rclkb clk vss vss nmos_rvt l=20n nfin=2
Nrc2p rclk rclkb vdd vdd pmos_rvt l=20n nfin=2
Nrc2n rclk rclkb vss vss nmos_rvt l=20n nfin=2
xdiv s rclk rclkb div divn vdd vss outdiv_sff

* divide-by-1 gate, taken on the falling edge of in, while in is low
xg1 en1 clkb clk g1 g1n vdd vss outdiv_sff

* output OR
* clk gated by g1, then NAND with the retimed clock's complement
* two fins for the clk leg, three in series for the stack
Nap a clk vdd vdd pmos_rvt l=20n nfin=2
Nap1 a g1 vdd vdd pmos_rvt l=20n nfin=2
Nan a clk an vss nmos_rvt l=20n nfin=3
Nan1 an g1 vss vss nmos_rvt l=20n nfin=3
* Four fins drive clkmux's input and its wire. The divided clock's p leg has five, which evens its
* rising and falling delays and keeps the duty cycle at divide by 2 near 50 % with the retiming
* flop on rclk (six gave 50.5 % at tt and 8 GHz, and 51.2 % at ss, 9 GHz, doubled wire load).
Nop out a vdd vdd pmos_rvt l=20n nfin=4
Nop1 out divn vdd vdd pmos_rvt l=20n nfin=5
Non out divn on vss nmos_rvt l=20n nfin=6
Non1 on a vss vss nmos_rvt l=20n nfin=6

* ack
Nu1n0 u1 h0 u1_x vss nmos_rvt l=20n nfin=1
Nu1n1 u1_x g1 vss vss nmos_rvt l=20n nfin=1
Nu1n2 u1 h1 u1_y vss nmos_rvt l=20n nfin=1
Nu1n3 u1_y g2 vss vss nmos_rvt l=20n nfin=1
Nu1p0 u1 h0 u1_m vdd pmos_rvt l=20n nfin=1
Nu1p1 u1 g1 u1_m vdd pmos_rvt l=20n nfin=1
Nu1p2 u1_m h1 vdd vdd pmos_rvt l=20n nfin=1
Nu1p3 u1_m g2 vdd vdd pmos_rvt l=20n nfin=1
Nu2n0 u2 h2 u2_x vss nmos_rvt l=20n nfin=1
Nu2n1 u2_x g4 vss vss nmos_rvt l=20n nfin=1
Nu2n2 u2 h3 u2_y vss nmos_rvt l=20n nfin=1
Nu2n3 u2_y g8 vss vss nmos_rvt l=20n nfin=1
Nu2p0 u2 h2 u2_m vdd pmos_rvt l=20n nfin=1
Nu2p1 u2 g4 u2_m vdd pmos_rvt l=20n nfin=1
Nu2p2 u2_m h3 vdd vdd pmos_rvt l=20n nfin=1
Nu2p3 u2_m g8 vdd vdd pmos_rvt l=20n nfin=1
Ngbp0 gb u1 vdd vdd pmos_rvt l=20n nfin=1
Ngbp1 gb u2 vdd vdd pmos_rvt l=20n nfin=1
Ngbn0 gb u1 gb_0 vss nmos_rvt l=20n nfin=1
Ngbn1 gb_0 u2 vss vss nmos_rvt l=20n nfin=1
Nv1n0 v1 h0 v1_x vss nmos_rvt l=20n nfin=1
Nv1n1 v1_x g2 vss vss nmos_rvt l=20n nfin=1
Nv1n2 v1 h1 v1_y vss nmos_rvt l=20n nfin=1
Nv1n3 v1_y g4 vss vss nmos_rvt l=20n nfin=1
Nv1p0 v1 h0 v1_m vdd pmos_rvt l=20n nfin=1
Nv1p1 v1 g2 v1_m vdd pmos_rvt l=20n nfin=1
Nv1p2 v1_m h1 vdd vdd pmos_rvt l=20n nfin=1
Nv1p3 v1_m g4 vdd vdd pmos_rvt l=20n nfin=1
Nv2n0 v2 h2 v2_x vss nmos_rvt l=20n nfin=1
Nv2n1 v2_x g8 vss vss nmos_rvt l=20n nfin=1
Nv2n2 v2 h3 v2_y vss nmos_rvt l=20n nfin=1
Nv2n3 v2_y g16 vss vss nmos_rvt l=20n nfin=1
Nv2p0 v2 h2 v2_m vdd pmos_rvt l=20n nfin=1
Nv2p1 v2 g8 v2_m vdd pmos_rvt l=20n nfin=1
Nv2p2 v2_m h3 vdd vdd pmos_rvt l=20n nfin=1
Nv2p3 v2_m g16 vdd vdd pmos_rvt l=20n nfin=1
Ngnp0 gn v1 vdd vdd pmos_rvt l=20n nfin=1
Ngnp1 gn v2 vdd vdd pmos_rvt l=20n nfin=1
Ngnn0 gn v1 gn_0 vss nmos_rvt l=20n nfin=1
Ngnn1 gn_0 v2 vss vss nmos_rvt l=20n nfin=1
* Set when the doubling is requested, the base path is off and the doubled path on. Cleared once
* the base path is on and the doubled one off. Without the request in the set term, a base change
* from divide by 8 to 4 looked like a doubling of 4 for a few cycles.
Nibgp gbn gb vdd vdd pmos_rvt l=20n nfin=1
Nibgn gbn gb vss vss nmos_rvt l=20n nfin=1
Nt1p0 t1n gbn vdd vdd pmos_rvt l=20n nfin=1
Nt1p1 t1n gn vdd vdd pmos_rvt l=20n nfin=1
Nt1p2 t1n bd vdd vdd pmos_rvt l=20n nfin=1
Nt1n0 t1n gbn t1_0 vss nmos_rvt l=20n nfin=1
Nt1n1 t1_0 gn t1_1 vss nmos_rvt l=20n nfin=1
Nt1n2 t1_1 bd vss vss nmos_rvt l=20n nfin=1
* hold term, ack and (base off or doubled on)
Nt2n0 t2n ack t2_0 vss nmos_rvt l=20n nfin=1
Nt2n1 t2_0 gbn vss vss nmos_rvt l=20n nfin=1
Nt2n2 t2_0 gn vss vss nmos_rvt l=20n nfin=1
Nt2p0 t2n ack vdd vdd pmos_rvt l=20n nfin=1
Nt2p1 t2n gbn t2_1 vdd pmos_rvt l=20n nfin=1
Nt2p2 t2_1 gn vdd vdd pmos_rvt l=20n nfin=1
Nakp0 ackd t1n vdd vdd pmos_rvt l=20n nfin=1
Nakp1 ackd t2n vdd vdd pmos_rvt l=20n nfin=1
Nakn0 ackd t1n ak_0 vss nmos_rvt l=20n nfin=1
Nakn1 ak_0 t2n vss vss nmos_rvt l=20n nfin=1
xack ackd clk ack vdd vss outdiv_dff

Cw_clkb clkb vss {cwire}
Cw_clk clk vss {cwire}
Cw_or_0 or_0 vss {cwire}
Cw_dblb dblb vss {cwire}
Cw_dbl dbl vss {cwire}
Cw_r1a r1a vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_r0a r0a vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_rda rda vss {cwire}
Cw_bd bd vss {cwire}
Cw_cd cd vss {cwire}
Cw_b1n b1n vss {cwire}
Cw_b0n b0n vss {cwire}
Cw_bdn bdn vss {cwire}
Cw_c1n c1n vss {cwire}
Cw_c0n c0n vss {cwire}
Cw_cdn cdn vss {cwire}
Cw_eq1 eq1 vss {cwire}
Cw_eq0 eq0 vss {cwire}
Cw_eqd eqd vss {cwire}
Cw_st_0 st_0 vss {cwire}
Cw_st_1 st_1 vss {cwire}
Cw_stn stn vss {cwire}
Cw_sbn sbn vss {cwire}
Cw_sb_0 sb_0 vss {cwire}
Cw_x0 x0 vss {cwire}
Cw_x0_0 x0_0 vss {cwire}
Cw_x0_1 x0_1 vss {cwire}
Cw_h0_0 h0_0 vss {cwire}
Cw_h0_1 h0_1 vss {cwire}
Cw_h1_0 h1_0 vss {cwire}
Cw_h1_1 h1_1 vss {cwire}
Cw_h2_0 h2_0 vss {cwire}
Cw_h2_1 h2_1 vss {cwire}
Cw_h3_0 h3_0 vss {cwire}
Cw_h3_1 h3_1 vss {cwire}
Cw_h0 h0 vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_h2 h2 vss {cwire}
Cw_h3 h3 vss {cwire}
Cw_sb sb vss {cwire}
Cw_x1n x1n vss {cwire}
Cw_x1_0 x1_0 vss {cwire}
Cw_x1_1 x1_1 vss {cwire}
Cw_x2n x2n vss {cwire}
Cw_x2_0 x2_0 vss {cwire}
Cw_x2_1 x2_1 vss {cwire}
Cw_x3n x3n vss {cwire}
Cw_x3_0 x3_0 vss {cwire}
Cw_x3_1 x3_1 vss {cwire}
Cw_k1 k1 vss {cwire}
Cw_k1_0 k1_0 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m2_0 m2_0 vss {cwire}
Cw_k2 k2 vss {cwire}
Cw_k2_0 k2_0 vss {cwire}
Cw_k2_1 k2_1 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_m3_0 m3_0 vss {cwire}
Cw_k3 k3 vss {cwire}
Cw_k3_0 k3_0 vss {cwire}
Cw_k3_1 k3_1 vss {cwire}
Cw_en1 en1 vss {cwire}
Cw_en2 en2 vss {cwire}
Cw_en4 en4 vss {cwire}
Cw_en8 en8 vss {cwire}
Cw_en16 en16 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q0n q0n vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q1n q1n vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q2n q2n vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q3n q3n vss {cwire}
Cw_z2_0 z2_0 vss {cwire}
Cw_z3_0 z3_0 vss {cwire}
Cw_z3_1 z3_1 vss {cwire}
Cw_z2 z2 vss {cwire}
Cw_z2n z2n vss {cwire}
Cw_z3 z3 vss {cwire}
Cw_z3n z3n vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_mg2 mg2 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_mg4 mg4 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_mg8 mg8 vss {cwire}
Cw_g8 g8 vss {cwire}
Cw_mg16 mg16 vss {cwire}
Cw_g16 g16 vss {cwire}
Cw_ng2_0 ng2_0 vss {cwire}
Cw_ng2 ng2 vss {cwire}
Cw_ng4_0 ng4_0 vss {cwire}
Cw_ng4 ng4 vss {cwire}
Cw_ng8_0 ng8_0 vss {cwire}
Cw_ng8 ng8 vss {cwire}
Cw_ng16_0 ng16_0 vss {cwire}
Cw_ng16 ng16 vss {cwire}
Cw_s_0 s_0 vss {cwire}
Cw_s_1 s_1 vss {cwire}
Cw_s_2 s_2 vss {cwire}
Cw_s s vss {cwire}
Cw_rclkb rclkb vss {cwire}
Cw_rclk rclk vss {cwire}
Cw_div div vss {cwire}
Cw_divn divn vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g1n g1n vss {cwire}
Cw_a a vss {cwire}
Cw_an an vss {cwire}
Cw_on on vss {cwire}
Cw_u1_m u1_m vss {cwire}
Cw_u1_x u1_x vss {cwire}
Cw_u1_y u1_y vss {cwire}
Cw_u2_m u2_m vss {cwire}
Cw_u2_x u2_x vss {cwire}
Cw_u2_y u2_y vss {cwire}
Cw_gb_0 gb_0 vss {cwire}
Cw_v1_m v1_m vss {cwire}
Cw_v1_x v1_x vss {cwire}
Cw_v1_y v1_y vss {cwire}
Cw_v2_m v2_m vss {cwire}
Cw_v2_x v2_x vss {cwire}
Cw_v2_y v2_y vss {cwire}
Cw_gn_0 gn_0 vss {cwire}
Cw_gbn gbn vss {cwire}
Cw_t1n t1n vss {cwire}
Cw_t1_0 t1_0 vss {cwire}
Cw_t1_1 t1_1 vss {cwire}
Cw_t2n t2n vss {cwire}
Cw_t2_0 t2_0 vss {cwire}
Cw_t2_1 t2_1 vss {cwire}
Cw_ak_0 ak_0 vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_u2 u2 vss {cwire}
Cw_gb gb vss {cwire}
Cw_v1 v1 vss {cwire}
Cw_v2 v2 vss {cwire}
Cw_gn gn vss {cwire}
Cw_ackd ackd vss {cwire}

.ends outdiv
