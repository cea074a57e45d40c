# Channel: a realistic connector left no reflection peak

**Failure.** The specification's channel "reflects into the second and third post-cursors", and
the bench's `channel.reflection_ui` is the time from the main cursor to the largest later
peak (a local maximum after the main lobe has ended), 1.5 to 3.5 UI. With a connector of the
usual size, a few pF of pads beside 2 nH of pins, the pulse response at the controller pin
had no such peak: the figure came out missing, or at a ripple near 5 UI.

Run (`gen_channel.py`'s nodal analysis of the ladder and of the same line cut 64 times finer,
lane ends: 34 ohm and 250 fF driver, 48 ohm and 250 fF receiver; board skin term unchanged):

| connector | loss at 600 MHz | reflection_ui, ladder | fine line |
|---|---|---|---|
| none (a 50 ohm piece; Rs 300 ohm/m for 7.95 dB) | 7.95 dB (fine line) | not run | none |
| 30 ohm, 80 ps (2.7 pF, 2.4 nH) | 6.27 dB | none | none |
| 25 ohm, 80 ps (3.2 pF, 2.0 nH) | 6.43 dB | 5.03 (a ripple) | none |
| 20 ohm, 120 ps (6.0 pF, 2.4 nH) | 7.20 dB | 2.46 | 2.45 |
| 15 ohm, 120 ps (8.0 pF, 1.8 nH), as built | 8.04 dB | 2.49 | 2.47 |

Earlier sweeps, on a first version of the fits, with the skin term retuned to 8 dB for each
connector, gave the same picture: below about 6 pF any later peak stood less than 0.2 % of
the main cursor above the dip before it.

**Cause.** The reflection reaches the receiver after bouncing between the connector and the
34 ohm driver (reflection factor about -0.19 against 50 ohm), and it crosses the lossy board
twice more than the main pulse: it arrives smeared, a few percent of the main cursor, on top of
a skin-effect tail that is still falling by 2.6 % of the main cursor per UI at 2.5 UI (the
line without a connector, at 7.95 dB). A capacitive connector of a few pF adds to the second
and third post-cursors but leaves the tail monotonic. A 55 to 65 ohm trace on the DRAM side of
the connector (a pulse-like reflection instead of a derivative-like one) was tried too: its
reflection smeared just as much, and the largest later peak stayed near 5 to 6 UI.

**Fix.** A deliberately heavy connector: one lumped pi of 4.0 pF (pads and via field) on each
side of 1.8 nH (pins), 18.6 cm from the DRAM package, so that the bounce returns 2 x 1.27 ns
later, about 2.5 UI after the main cursor. Its peak stands 0.55 % of the main cursor above the
dip before it (eps of the figure's definition: 0.1 %). It costs about 2 dB of the 8 dB at
600 MHz (the same line without it loses 6.0 dB there) and makes the channel fall steeply above
2.5 GHz (the pi's own cut-off), where it is already 16 dB down. The board's skin term was
retuned (Rs 191 ohm/m at 1 GHz) for 8.0 dB on the finely cut line.

Figures, from `signoff sim signoff/lane.toml channel --corner tt`: loss_db 8.045,
fext_db -26.032 (each neighbour), reflection_ui 2.49.
