# Hemiq

Hemiq is a second-order continuous-time delta-sigma ADC for the receive baseband of a
low-power radio on IHP SG13G2. It samples at 160 MHz with a 5 MHz signal band (OSR 16), runs
from 1.2 V on sg13_lv devices, takes 1.2 Vpp differential at full scale and has a 4-bit
quantizer built by preliminary sampling and quantization (PSQ). Three coarse comparators sample
the loop-filter output a quarter period early and set the two MSBs, and a 3-bit SAR with one
redundant bit samples at the nominal instant and resolves the rest, so the quantizer has most of
the period to convert and needs no flash. An NRZ current-steering DAC closes the loop half a
period after the fine sample, and a resistor in series with the first integrating capacitor gives
the direct path that compensates that delay.

## Block diagram

```
                 +---- Rz -- C1 ----+              +------- C2 -------+
                 |   (Cz across Rz) |              |                  |
 VINP/N -- R1 ---+----[ OTA1 ]------+-- x1 --+-- R2 --+--[ OTA2 ]-----+-- y --+--> 3 coarse comparators (CLKC)
                 |                           |        |                        |        | C (thermometer)
                 |                           +- Cff --+                        +--> SAR: switches, cap_cmim array,
                 |                                                                 StrongARM, async logic (CLKS)
                 | Idac                                                                  | F (binary)
       +---------+------------------------------------+                                 |
       | DAC: 19 cascoded PMOS units, NMOS CM sinks   |<-- segment registers (CLKD rise) +
       +----------------------------------------------+        |
                                                               +--> C[2:0], F[2:0]: D = 4C + F
```

## Results

The PSQ quantizer core is drawn (`layout/quantizer.py`, `make layout`), passes DRC and LVS, and
every bench that uses the quantizer, the whole modulator too, simulates its extracted netlist
(capacitance only). The loop filter, the DAC and their benches are schematic. Every figure below
comes from one `.ci/run` of commit 91032a2 in a clean clone (`make test`, which runs
`signoff run` on both configurations), which took 2784 s on 8 cores. Limits are the
specification's, and rows marked "project" are the project's own.

| Row | Limit | Figure (worst corner) | Source | Met |
|---|---|---|---|---|
| Whole modulator at tt, longest end-code run | 3 periods | 0 | extracted core | yes |
| Whole modulator at every corner, longest end-code run | 3 periods | 1 (ss_cold), 0 at the others | extracted core | yes |
| Power at tt (supply, references, bias) | 10 mW | 9.09 mW | extracted core | yes |
| First OTA UGBW with its integrator | 320 MHz | 728 MHz (ss_hot) | schematic | yes |
| First OTA UGBW, stretch | 480 MHz | 728 MHz (ss_hot) | schematic | yes |
| First integrator loop phase margin | 55 deg | 57.1 deg (ff_cold) | schematic | yes |
| Second integrator loop phase margin | 55 deg | 57.6 deg (ff_cold) | schematic | yes |
| OTA1 and OTA2 common-mode loop margins | 45 deg | 56.8 and 53.7 deg (ss_cold) | schematic | yes |
| DAC unit error, 30 samples | 0.3 % (sigma) | 0.107 % | schematic | yes |
| Coarse comparator offset, 30 samples | 75 mV (3 sigma) | -23.6 to 12.8 mV at tt | extracted core | yes |
| Quantizer ready after the coarse strobe | 4.2 ns | 4.83 ns (ss_hot), 4.58 ns (ss_cold), 3.69 ns (tt), 2.94 ns (ff_cold) | extracted core | tt and ff_cold only |
| Redundancy, wrong codes in 22 periods | 0 | 0 at every corner | extracted core | yes |
| Direct step in by the coarse strobe (project) | 80 % | 87.3 % (ss_hot) | schematic | yes |
| DAC update after CLKD (project) | 0.2 ns | 0.172 ns (ss_cold) | schematic | yes |
| Coarse threshold shift, pair 10 mV off VCMQ (project) | 20 mV | 14.9 mV (ss_cold) | comparator schematic alone | yes |
| SAR comparator offset, 30 samples (project) | 5 mV (mean and 3 sigma) | -0.78 to 13.37 mV, sigma 2.36 mV | extracted core | no |
| Array group sizes, 30 samples (project, five rows) | 2 % (mean and 3 sigma) | f2 -2.02 to -0.26 %; f1 0.28 to 11.9 %; coarse groups -1.30 to 0.23, -1.22 to 0.79 and -2.15 to -0.15 % | extracted core | coarse1 and coarse2 only |
| Coarse-to-fine drift of y (project) | 150 mV | 109.1 mV (ff_cold), 48.9 (tt), 39.5 (ss_hot), 75.0 (ss_cold) | extracted core | yes |
| Redundancy budget (project goal) | 150 mV | 162.6 mV: drift 109.1 + coarse offset 23.6 + common-mode shift 14.9 + 15 | extracted core and comparator schematic | no |
| Drawn core: DRC errors, LVS | 0, match | 0, match (37,020 um2) | layout | yes |
| Model SNDR, model agreement, output logic | | not built yet | | no |

The 256-period run leaves only four noise bins in the band, which is too few for an SNDR
figure, so the SNDR is judged on the model. Power is judged at tt alone, and the same run drew
12.1 mW at ff_cold. The four modulator corners started 9.5 minutes into the run and took 29 to
36 minutes each beside the other benches. Rows that are not met stand in `signoff/pending` with
their reasons, and `doc/failures.rst` gives the causes found so far.

![Codes and spectrum at tt](doc/spectrum.png)

The plot shows the tt modulator run of the same CI run (extracted core), drawn by
`scripts/plot_spectrum.py`. The SNDR in its title counts those four bins only (bins 5 to 8, with
the tone in bin 3 and a Hann window) and is not an SNDR figure.

![PSQ quantizer core](doc/quantizer_layout.png)

The layout picture is rendered from `build/gds/quantizer.gds` by `make layout-picture`
(`layout/snapshot.py`). The core is 134.9 um by 277.4 um: coarse comparators at the bottom,
then the SAR logic, the SAR comparator's latch and front end under the two top-plate islands,
the common-centroid capacitor array inside its ring of dummies with the reference decoupling
beside it, and the capacitor drivers on top.

## Quick start

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), KLayout,
Magic and netgen, Python 3 with `venv`, GNU make and `signoff`, the project's sign-off tool. Both commands below make the
Python environment in `.venv` first.

| Command | What it does |
|---|---|
| `make modulator` | Draws the quantizer core, then runs the whole modulator on transistors at the typical corner (256 periods, -3 dBFS tone) with the extracted core and writes its code sequence and spectrum to `doc/spectrum.png` |
| `make test` | Runs the unit tests of the measurement code, draws the core, then runs `signoff run` on `signoff/hemiq.toml` and `signoff/quantizer.toml` side by side, over every bench, corner and mismatch sample. This is what `.ci/run` runs. |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which CI prints. A row that is
not met yet, and every part of the specification that is not built yet, stands there with its
reason.

Other targets: `make layout` draws the quantizer core into `build/gds/quantizer.gds` with the
kit's PCells, `make layout-picture` renders `doc/quantizer_layout.png`, `make tables`
regenerates the gm/ID tables in `tables/` from the kit's models, `make loop` reprints the loop
design, `make unit` runs the unit tests alone, and `make crossings` runs each block's shortest
bench at the crossings of the supply, temperature and process ranges
(`crossings/crossings.toml`), outside CI.

## Operation

The loop filter is a cascade of two inverting active-RC integrators with feedforward (CIFF). The
second integrator sums x1 through R2 (integral) and Cff (proportional). The DAC current enters
the first virtual ground, so the path from the DAC to y has a double integral, two single
integrals and, through Rz and Cff, a direct term. `scripts/loop_design.py` chooses the NTF,
matches the three loop coefficients for the real loop delay and maps them onto the passives.

The NTF is (1 - z^-1)^2 / (1 - 0.40 z^-1 + 0.22 z^-2), with an out-of-band gain of 2.5. The
coefficients are matched for a loop delay of 0.58 T: half a period from the fine sample to the
DAC update, and 0.5 ns for the integrators' settling.

| Quantity | Value |
|---|---|
| k2, k1, k0 (DAC to y, LSB per LSB) | 0.820, 1.666, 0.828 |
| R1, Rz | 5 kOhm, 3 kOhm (rppd), Cz = 50 fF across Rz |
| C1 | 1.810 pF (cap_cmim) |
| R2, C2, Cff | 10 kOhm, 0.526 pF, 0.727 pF |
| Iu | 7.5 uA (37.5 mV / R1), 19 units |
| Behavioural SQNR at -3 dBFS, 4096 periods, RC x 0.81, 1, 1.21 | 71.8, 66.5, 65.1 dB |

The behavioural figures come from `make loop`, which models the integrators' settling as lags of
0.3 ns on x1 and 0.5 ns on y. With a full-scale tone at RC x 0.81 the longest end-code run is 2.
The same loop with the lags that `loop_step` measures on the schematic (0.36 and 0.18 ns at
ff_cold, 0.63 and 0.46 ns at ss_hot) stays stable and gives 64.7 dB or more at the slow corners,
while lags of 0.5 and 1.0 ns make it limit-cycle at RC x 0.81. Both integrators have a reset
input (RST) that shorts their capacitors, so a run starts from a defined state.

The quantizer LSB is 75 mV differential. The coarse comparators have thresholds at -300, 0 and
+300 mV, and C is the number that fired. The SAR converts the 8 LSB window from 4C to 4C + 8 LSB
above the bottom of the range into F, so a coarse decision wrong by up to 150 mV is absorbed.
The output code D = 4C + F runs from 0 to 19 and equals floor(y / 75 mV) + 10 for an ideal
quantizer. Codes 0 and 19 are the end codes. Each coarse bit steers a DAC segment of 4 units and
the fine bits steer 4, 2 and 1 units, so D of the 19 units go to the virtual ground fed by VINN
and no decoder sits between the quantizer and the DAC.

### Timing

All three clocks come from outside at 160 MHz (T = 6.25 ns).

| Time (ns) | Event |
|---|---|
| 0 | CLKC rises. The coarse comparators decide and hold while CLKC is high. |
| 1.5625 (t0) | CLKS falls and the sampling switches open. |
| t0 + 0.2 | The coarse bits switch the coarse capacitors and the SAR starts. |
| 4.5375 | CLKD rises, 0.15 ns ahead of t0 + T/2. The segment registers take C and F. |
| 4.6875 (t0 + T/2) | The DAC current switches (0.146 ns after CLKD at tt). |
| 5.0 | CLKS rises. The SAR resets and the array tracks y again. |
| 5.6 | CLKC falls and the coarse comparators reset. |
| 7.6625 | CLKD falls. Output logic reads the segment registers here. |

### Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | input | 1.2 Vpp differential full scale, common mode VCMI |
| VCMI | input | 0.45 V, input common mode and first OTA output common mode |
| VCMQ | input | VDD/2, second OTA output and quantizer common mode |
| VREFP, VREFN | input | SAR references, 0.75 V apart (10 LSB) and centred on VCMQ, each driven from 20 Ohm or less, as the benches' ladder is. With 50 Ohm, codes beside the first fine threshold of the top and bottom windows came out one LSB off at ff_cold, at ff and 85 C, and at tt, in quantizer runs whose decks the project does not keep. |
| VC1P/VC1N, VC2P/VC2N, VC3P/VC3N | input | coarse threshold pairs for -300, 0 and +300 mV. Each pair must be centred on VCMQ within 10 mV at every supply, from the same ladder as VREFP and VREFN. |
| IBOTA1, IBOTA2 | input | 20 uA each, sourced into a diode-connected NMOS |
| IBDAC | input | Iu = 7.5 uA, sourced into a diode-connected NMOS. It must be a fixed voltage over an rppd resistor, so that Iu R1 and the full scale hold over the resistor corners. |
| CLKC, CLKS, CLKD | input | coarse strobe, sample and DAC clocks |
| RST | input | integrator reset, active high: shorts C1 and C2 and pulls the first virtual grounds down |
| C0, C1, C2 | output | coarse segment register states (thermometer) |
| F2, F1, F0 | output | fine segment register states (binary, F2 the MSB) |

The coarse comparators are dynamic and need no bias, so the plan's IBCMP input is not used.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, hand-written, with the reason for each size beside the device |
| `benches/` | ngspice testbenches, the bench sources, the modulator's figure script and the generator of the redundancy bench |
| `hemiq/` | Measurement code: code merge, end-code runs, power, spectrum, SNDR and sinc2 decimation |
| `scripts/` | gm/ID table generator, loop design and the spectrum plot |
| `layout/` | The gdstk script that draws the quantizer core, its PCell step and the picture script |
| `tables/` | Generated gm/ID tables (do not edit) |
| `signoff/` | The sign-off configurations (whole modulator, and the quantizer core alone), the specification's locked limits and the pending list |
| `crossings/` | The configuration of the once-only run at the crossings of the ranges |
| `tests/` | Unit tests of the measurement code |
| `doc/` | Design review, failure log and plots |
