# Control logic in ngspice

The transistor decks run the control logic itself through ngspice's d_cosim code model, with Icarus as the
simulator (`simulation="ivlng"`). `pucrel_cosim.sv` wraps `rtl/pucrel_ctrl.sv` in one input vector and one
output vector, because d_cosim maps ports by bit position, and adds the writes that the chip's boot makes, so
a deck needs no register bus. `make cosim` compiles it to `build/cosim/pucrel_cosim.vvp`, and the deck
fragment `benches/ctrl_cosim.inc` holds the model line, the bridges and the pin drivers.

| vector | bits, first element of the SPICE list first |
|---|---|
| ins | ref_clk, rst_n, fb, vlow, vhigh, manual, band_manual[4:0], icp_manual[5:0], droop, out_ack |
| outs | bias_en, preset, band[4:0], icp[5:0], p[3:0], s[1:0], locked, cal_fail, out_div[2:0], out_sel, out_en |

The boot writes OUTCTRL = 0x08 (gate on lock, ÷1 from the ring), BAND, ICP and then CTRL (run, and manual when
`ctrl_manual` is 1) on the 3rd to 6th reference edges after rst_n rises, one write a cycle once the reset
synchroniser has let go. NDIV keeps its reset value, 32. BAND and ICP come from the deck's `ctrl_band` and
`ctrl_code` and only matter in manual mode. With the gate on, `out_en` stays low until lock is declared, and a
boot without a channel change or a search asked for waits on nothing, so the start-up below is unchanged.

## Using the fragment

A deck that includes `ctrl_cosim.inc` declares `ctrl_release` (the time rst_n rises), `ctrl_manual`,
`ctrl_band` and `ctrl_code`, drops its own sources on the pll's code pins, and runs in a folder that holds
`pucrel_cosim.vvp`. The fragment reads `xpll.ref_pfd`, `fb_out`, `vlow` and `vhigh`, and drives `en`,
`preset`, `b4`..`b0`, `icp5`..`icp0`, `p3`..`p0`, `s1` and `s0`, each through two inverters on their own
supply, so that the loop's supply current stays the loop's. `ctrl_locked` and `ctrl_cal_fail` show the
flags as 0 or vdd, and `ctrl_div2`..`ctrl_div0`, `ctrl_sel` and `ctrl_oen` the output stage's levels. The
fragment holds `droop` and `out_ack` low from its own sources (`Vctrl_droop`, `Vctrl_ack`), because the loop
decks have no output stage; a deck with outdiv drops `Vctrl_ack` and ties `ctrl_ack` to outdiv's ack.

Two ngspice defaults need care. Every XSPICE bridge takes 1 ns unless told otherwise, so the bridges here
take 1 ps (the dac_bridge ramps in 10 ps), and an adc_bridge sees a crossing at the next time point, up to
one time step late. With any XSPICE device in the circuit ngspice also lowers trtol from 7 to 1 for the
whole run, so the deck must `set xtrtol=7` before `run` to keep the loop bench's time steps.

## Start-up timing

Counting the first reference edge at the PFD after rst_n rises as edge 1, the demo (`demo.sp`, manual mode,
band 26, code 19) and Icarus give:

| event | edge |
|---|---|
| en (bias on), preset held | 7 |
| manual band on the pins, pump code still 0 | 18 |
| preset opens and the pump code is written | 23 |
| locked, at the earliest | 280 |

A pin follows its edge by 21 to 27 ps. In search mode the search starts on edge 18 and lasts 430 cycles.
The demo runs like a bench deck, through `bench::deck` with signoff's header and cell netlist, in a folder
that holds the `.vvp`; it takes 88 s of CPU, against 70 s with its drivers fed by PWL sources instead.

## Segments

A long transistor run (`make long-loop`) is cut into segments, and the logic's state is carried by replay.
`+log:FILE` records every input change that the logic takes and every output change, `+replay:FILE` plays
the earlier inputs back one a femtosecond at the start of the next segment while the outputs stay at
`+hold:HEX`, and the logic takes the deck's inputs from 100 ps on. A replay that ends on other outputs than
the held ones prints `cosim error`, which fails the run.
