# The model's eye narrowed by the comparators' kickback in the pulse record

**Seen:** the first whole transistor lane at tt (`signoff sim signoff/lane.toml lane --corner
tt`, all blocks in transistors but bgr and dacref) met every lane row but one: the model's eye
width was 0.498 UI against the transistors' 0.836 UI, an error of 40% against the row's 20%
(height 5.6%). The model's waveform, the sum of the pulse response over the bits sent, lay
33 mV rms from din, with narrow spikes a UI apart.

**Cause:** the pulse run clocks the eight comparators on din, which kick din back at every
clock edge. Those spikes belong to the clock, not to the bit launched, but the pulse response
p(t) = v(din) - v_lo carried them; summed over every 1 bit sent they stacked into spikes of
hundreds of mV between the sampling instants, where the width scan crosses them.

**Fix:** `benches/lane.sh` runs the same front-end deck twice, with the pulses and with every
line at 0, both with the same clocks and both resampled on one 5 ps grid (`linearize`), and
takes the responses as their difference on the all-0 run's mean level. On the same lane run's
records, the model then gave 351.5 mV and 0.822 UI against the transistors' 338.2 mV and
0.836 UI: errors of 3.9% and 1.6% (`chosel eye` rerun on that run's records with the new pulse
record).
