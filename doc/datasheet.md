# solsic datasheet

solsic is the receive front end of a UHF RFID reader (860-960 MHz) in IHP SG13G2. A differential
resistive-feedback LNA amplifies the RX port into the next stage's load. Beside it, a carrier
self-interference canceller taps the transmitter at 1.5 V peak per side, attenuates the tap with a
5-bit switched capacitive divider, buffers it with an hv source follower, splits it into I and Q
with an RC-CR polyphase, and sums a coded current of the opposite phase into the LNA output through
two segmented differential pairs (sign and 6 bits per axis). The divider step and the two codes are
static pins, chosen by the real-number model from the leak that the system measures.

The vector modulator (`vm`) is drawn and every figure below comes from its extraction
(capacitance only); the other blocks are schematics. All figures name the run that made them.

## Block diagram

```
 RX port 100R --[coil, off-core]--> rx_p/n --> LNA (current-reuse halves, Rf) --+--> out_p/n --> next stage
                                                                                |
                     CMFEED: centre-tapped inductor, PMOS feed, common-mode loop +
                                                                                ^ coded current, antiphase
 tap_p/n --> CDIV (Cs, 5-bit shunt caps) --x--> HVBUF (class-AB hv follower) --> PPF (RC-CR) --gi/gq--> VM (I, Q)
 ibias --> BIAS (constant-gm loop, ivm, vbh, vbx, vgr) --> VMBIAS (vbnf, vbnh, vcm)
```

## Ports

| port | direction | level | use |
|---|---|---|---|
| vdd | supply | 1.08-1.32 V | LNA, VM, bias, logic |
| vddh | supply | 3.0-3.6 V | divider switches' rail, buffer |
| vss | supply | 0 V | |
| rx_p, rx_n | in | DC set by the LNA (about 0.6 V) | from the matching coil, RX port 100 ohm differential |
| out_p, out_n | out | DC set by the LNA and the common-mode loop | to the next stage (200 fF and 10 kohm per side in every bench) |
| tap_p, tap_n | in | 1.5 V peak per side, DC 0 V | transmitter tap, AC-coupled inside the divider |
| ibias | in | 100 uA into the pin | reference current |
| sic_en | in | CMOS, vdd domain | low: canceller off (hv sinks, VM tails and their references) |
| dstep[4:0] | in | CMOS, vdd domain | divider step, 0 least attenuation |
| i_sgn, i_mag[5:0] | in | CMOS, vdd domain | I code, sign and magnitude |
| q_sgn, q_mag[5:0] | in | CMOS, vdd domain | Q code, sign and magnitude |

## Operating conditions

| corner | process | vdd | vddh | temperature | resistors, capacitors |
|---|---|---|---|---|---|
| tt | typical | 1.2 V | 3.3 V | 27 C | typical |
| ss_cold | slow | 1.08 V | 3.0 V | -40 C | slow (high) |
| ss_hot | slow | 1.08 V | 3.0 V | 85 C | slow (high) |
| ff_cold | fast | 1.32 V | 3.6 V | -40 C | fast (low) |

The RX port is driven from 100 ohm differential with -20 dBm of interference at the carrier, and the
tap pins by two 50 ohm sources in antiphase set for 1.5 V peak at each pin. Five fixed-seed mismatch
samples at tt are run for the 915 MHz cancellation.

## Figures

Every figure in this section and in the plots comes from one run: `.ci/run` on a clean clone at
commit `d2a7ce3` (`signoff run signoff/solsic.toml`), at the four corners above. "Typical" is tt;
"worst" is the least value where the limit is a minimum and the greatest where it is a maximum.
The source "transistors" means the whole core at transistor level in ngspice, with the `vm` from its
extraction and every other block from its schematic; "model" means the real-number model
characterised from the transistors at the same corner. Limits marked (project) are the project's
own; the others are the specification's.

| figure | typical | worst (corner) | limit | source | state |
|---|---|---|---|---|---|
| carrier cancellation, 860 MHz, -20 dBm | 36.90 dB | 36.90 dB (tt) | at least 25 dB | transistors | met |
| carrier cancellation, 915 MHz | 36.20 dB | 35.16 dB (ss_cold) | at least 25 dB | transistors | met |
| carrier cancellation, 960 MHz | 51.61 dB | 39.95 dB (ss_cold) | at least 25 dB | transistors | met |
| cancellation, 915 MHz, five mismatch samples at tt | | 35.51 dB (sample 4) | at least 25 dB | transistors | met |
| transient part of the cancellation, 860 MHz | 36.90 dB | 31.85 dB (ff_cold) | at least 25 dB (project) | transistors | met |
| transient part, 915 MHz | 33.64 dB | 33.64 dB (tt) | at least 25 dB (project) | transistors | met |
| transient part, 960 MHz | 51.61 dB | 39.95 dB (ss_cold) | at least 25 dB (project) | transistors | met |
| least cancellation of the 96 cases of the model sweep | 37.84 dB | 36.82 dB (ss_cold) | at least 25 dB | model | met |
| LNA gain, 860-960 MHz, canceller disabled and at full code (the gain is least at code 0, the disabled gain less the gain step, which this figure does not cover) | 14.79 dB | 14.69 dB (ff_cold) | at least 12 dB | transistors | met |
| LNA loop phase margin | 70.3 deg | 59.9 deg (ff_cold) | at least 45 deg | transistors | met |
| start-up, largest bias error 3 us after the ramp | 11.6 mV | 13.2 mV (ss_hot) | at most 20 mV | transistors | met |
| NF of the LNA, canceller disabled (RX source at the corner's temperature, not the standard 290 K) | 2.93 dB | 2.99 dB (ss_hot) | at most 4 dB (project) | transistors | met |
| NF penalty, canceller at full code (RX source at the corner's temperature, not the standard 290 K) | 2.45 dB | 2.73 dB (ss_cold) | at most 2 dB | transistors | missed |
| desensitization of a -60 dBm tone under a -25 dBm carrier | 0.089 dB | 0.089 dB (tt) | at most 1 dB | transistors | met |
| largest terminal difference of an sg13_lv device | 1.21 V | 1.33 V (ff_cold) | at most 1.5 V | transistors | met |
| largest terminal difference of an sg13_hv device | 3.30 V | 3.60 V (ff_cold) | at most 3.6 V | transistors | met |
| the same while the supplies come up, sg13_lv | 1.46 V | 1.56 V (ss_cold) | at most 1.5 V (project) | transistors | missed |
| the same while the supplies come up, sg13_hv | 3.30 V | 3.60 V (ff_cold) | at most 3.6 V (project) | transistors | met |
| power, full code, 1.5 V tap, 915 MHz | 52.9 mW | | at most 60 mW | transistors | met |
| model against transistors, gain | 0.031 dB | 0.039 dB (ss_hot) | at most 0.25 dB | model and transistors | met |
| model against transistors, phase | 0.23 deg | 0.25 deg (ff_cold) | at most 1.5 deg | model and transistors | met |
| core area | 770,041 um2 | | reported | drawn `vm`, device area of the rest | |
| canceller path, large-signal change at full code | 1.24% | 1.47% (ff_cold) | at most 1% (project) | transistors | missed |
| VM full scale over 1.1 times the LNA's Norton current, weaker axis | 1.35 dB | 0.67 dB (ss_hot) | at least 0 dB (project) | transistors | met |
| VM tail over four times the stronger axis's full scale | 1.27 | 1.09 (ss_cold) | at least 1 (project) | transistors | met |
| VM stack, least saturation margin | 86.7 mV | 54.5 mV (ss_hot) | at least 50 mV (project) | transistors | met |

A transient part of more than about 40 dB is known only to the bound at which its transient counts
as settled, a move of 0.1% of the carrier between its last two windows: the 51.6 dB at 960 MHz and tt
(a 0.52 mV residue) could lie between about 49 and 56 dB. Power is run at tt only. The area is the drawn array's bounding box (86,817 um2) plus three times the
summed device area of the undrawn blocks, with the DC path's inductor and its keep-out counted
apart. The misses stand in `signoff/pending` with their reasons.

Further figures of the same run, per corner tt / ss_cold / ss_hot / ff_cold:

| figure | value |
|---|---|
| LNA Norton current per side at -20 dBm | 1.67 / 1.57 / 1.55 / 1.77 mA |
| LNA gain, canceller disabled | 18.00 / 18.25 / 17.98 / 17.78 dB |
| LNA gain step from disabled to code 0 (the larger of the steps to code 0 and to full code) | 4.71 / 3.79 / 4.61 / 4.43 dB |
| S11, worst in band, either state | -8.6 / -7.4 / -7.7 / -9.5 dB |
| idle current from vdd | 28.6 / 26.6 / 27.6 / 29.9 mA |
| idle current from vddh | 5.6 / 4.8 / 4.8 / 6.3 mA |

## Curves

![cancellation of the model sweep](cancel_sweep.png)

![LNA gain and S11](lna_band.png)

![NF at the RX port (RX source at the corner's temperature, not the standard 290 K)](noise.png)

![model against transistors](model_agree.png)

![the drawn vector modulator](vm_layout.png)

The plots come from `doc/plots.py` (`make plots`) on the run folders of the run named in each title;
the layout plot from `layout/vm_png.py`.

## Using the model

`model/solsic_model.sv` takes the pins, the RX EMF and the tap pins as phasors at the carrier and
gives the differential LNA output and the LNA's noise figure (RX source at the corner's temperature,
not the standard 290 K); `model/characterise.py` writes its parameters at a corner and sample from
one ngspice run of the core and two block decks. The output holds the LNA's gain with its odd-order
term in the RX EMF and the canceller path with its odd-order term in the tap's swing, so that the
model's code nulls the leak at the carrier's level. Its code selection takes the most attenuating
divider step at which the nulling code lies within full scale, then the nearest code. Its agreement
with the transistors is in the figures above (`model_gain`, `model_phase`). The LNA's compression is
that of its current into a held `out`; the leak's own change where `out` swings at code 0 is not in
it. Sweeps of the model too long for CI (every code at every step, the large-signal curves, the band
over phases and powers) are in `model-sweeps.md`.
