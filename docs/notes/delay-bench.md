# delay: measuring all 128 codes from the pins

**Seen (cost).** The first version of the delay bench drove the DQS pins through the bench DRAM
drivers and the board channel, loaded clk0 and clk1 with the cells themselves (eight strongarm,
two muxtree, two demux4), limited the time step to 5 ps and measured the 4th strobe edge of each
code's run (the channel's start-up settles by then): about 95 s of analysis a code at tt, 2915
time points for 14 ns, so about 3.4 hours a corner for 128 codes.

**Cause.** A run's cost is its length times the devices: the channel's flight (about 2.5 ns)
and its start-up (the strobe's first crossings came 1.54 and 1.65 ns apart) made each run
14 ns, and the load cells doubled the devices (50 s of analysis without them).

**Fix.** The pins are driven by the strobe that the channel leaves there (a scratch deck,
not committed, of the bench drivers with 160 ps edges, chan_dqs, pad_esd and odt on each pin
and 200 fF for the receiver, 20 ns at tt: +-0.35 V differential from the 6th edge on, 1.26 V/ns
at the crossings; a 600 MHz sine of that amplitude has 1.32 V/ns), from a source behind 40 ohm, VDDQ-referenced at every corner;
the clocks carry the gates that the lane's cells hang on them
(from the cells' netlists; against the cells themselves as loads, a scratch run at tt, codes 0
and 127, 10 ps steps: delays 7.9 and 8.0 ps longer, range within 0.1 ps, phase error 1.1 and
1.3 ps more negative: -5.04 against -3.95 ps, -4.67 against -3.39 ps) (each cell's clock inverter with
the gates behind it, and the other clocked gates as MOS capacitors); the time step is at most
10 ps; each run stops 0.3 ns after the clk1 edge that the code before gave. At tt, codes 0 and
127: 10 ps against 5 ps moved each delay by 2 to 4 ps and the phase error by at most 0.2 ps;
20 ps moved the delays by 11 to 21 ps (not used).

**Seen (first edge).** From the operating point, the first rising edge came 80 ps late at clk0
(1729.6 ps against 1648.3 ps at the 2nd and 3rd, code 0, tt), and the phase error read -86 ps
against -5 ps. The delay of dqs_rx alone was 780 ps on that edge against 699 ps on the next;
the delay line's was 705.65 ps on both.

**Cause.** The receiver's slow, current-driven nodes start from their DC levels at the deep low
of the strobe, further than they ever swing while it runs; its first rising edge starts from
there. The delay line, static CMOS at rest, has no such memory.

**Fix.** Each code is measured on the 2nd rising and the 2nd falling crossing of its run (the
2nd and 3rd agree within 0.3 ps in delay and in phase error at codes 0 and 127, tt, with 5 and
10 ps steps).

**Seen (edge count).** With DQS_t high at the start (to save half a period), clk1's edge count
was off by one at code 127 and not at code 0: a phase error of -1671 ps.

**Cause.** The line's clean gate latches en only while its input is low; with the input high at
the operating point the latch's state is whatever the DC solution found, so the first falling
edge passed at one code and not at the other.

**Fix.** DQS_t starts low (the strobe's preamble), so the gate's latch is transparent at the
operating point and holds en: the n-th clock edge comes from the n-th strobe edge at every code.

**Not used.** The KLU solver (`option klu`) lost the clock edges altogether in this deck (no
clk0 or clk1 edge in 8 ns at code 0, tt, with 3 to 4 times the iterations).

**Seen (a figure lost).** The first whole run at tt measured every code but printed no range:
`dlast`, first set inside the loop, lived in the run's plot, which each code's `destroy all`
removes. **Fix:** every value carried from code to code is set before the loop (in the constant
plot).
