# ilomix

ilomix is a wideband passive current-commuting down-conversion mixer, a hard
macro for a cellular basestation receiver in IHP SG13G2 at 3.3 V. It takes a
single-ended 50 ohm RF input from 0.7 to 2.7 GHz to a 20 MHz differential IF
on a 400 ohm load. A step-down balun feeds a quad of sg13_hv NMOS switches,
which commute the RF current into the virtual ground of an HBT transimpedance
amplifier (TIA). The TIA sets the linearity. It avoids common-mode feedback by
bleeding three quarters of its collector current through PMOS sources, and a
slow replica servo holds its output common mode at VCM. The LO path squares a
50 ohm sine of -3 to +6 dBm into two overlapping phases with an inverter chain
of thick-oxide devices running on a regulated 3.05 V span.

```
 RF ──[RF balun n=0.75, CT]── RFP/RFN ──[quad 4× hv NMOS]── SUMP/SUMN ──[TIA Rf‖Cf, Cv]── IFP/IFN ──(400 Ω)
                    │ RFCT                 ▲ AC-coupled gates, bias VG0
                    └── VCM ◄─[bias: PTAT, VCM, VG0, bleed servo, VSSL regulator]
 LO ──[LO amp −4]── LOA ──(÷3)──[limiter + EF]── LIMP/LIMN ──[LO chain, 2 × 8 inverters, VDD..VSSL]── LOP/LON
```

## Results

Every figure below comes from the schematic (no layout is drawn yet). The
rows of mixer_2g0, tia_twotone, tia_loop, startup and noise come from
`signoff sim` runs of those benches on the current TIA and bias block. The
other rows come from an earlier `signoff run signoff/ilomix.toml` that
predates it, and fast_hot figures of the whole mixer are missing where its
operating point did not converge then; `signoff/pending` lists those rows.

| Figure | Bench | tt | slow_cold | Specification |
|---|---|---|---|---|
| Conversion gain, 0.7 GHz | mixer_0g7 | 7.4 dB | 8.8 dB | at least 0 dB |
| Conversion gain, 2.0 GHz | mixer_2g0 | 5.3 dB | 6.7 dB | at least 0 dB |
| Conversion gain, 2.7 GHz | mixer_2g7 | 7.0 dB | 8.7 dB | at least 0 dB |
| Gain change, LO -3 to +6 dBm | lo_drive | 0.04 dB | 0.01 dB | at most 0.5 dB |
| TIA OIP3 (fast_hot +34.5 dBm) | tia_twotone | +33.7 dBm | +31.0 dBm | at least +20 dBm |
| TIA loop phase margin (fast_hot 91 deg) | tia_loop | 92 deg | 93 deg | at least 55 deg |
| LO amplifier loop phase margin (fast_hot 53 deg) | lo_amp_loop | 56 deg | 57 deg | at least 45 deg |
| Bias start-up, 1 us and 100 us ramps (fast_hot 0.43 us) | startup | 0.71 us | 5.0 us | at most 10 us |
| SSB noise figure at 2.0 GHz, estimate from .noise | noise | 9.0 dB | | at most 14 dB |
| Supply power, LO at 1.98 GHz | mixer_2g0 | 267 mW | | at most 300 mW |
| RF-port S11 at 2.0 GHz (stretch) | mixer_2g0 | -13.8 dB | -13.1 dB | at most -10 dB |
| Largest npn13G2 VCE | lo_drive | 1.51 V | 2.08 V (unmet) | at most 1.6 V |
| Largest sg13_hv gate voltage | lo_drive | 3.20 V | 3.13 V | at most 3.3 V |
| TIA open-loop gain at 20 MHz | tia_loop | 50.7 dB | 51.1 dB | at least 40 dB (plan) |

The noise figure is an estimate. ngspice has no periodic noise analysis, so
the bench holds the switches in one state and adds the folding factor pi^2/4
(3.9 dB) of ideal square-wave commutation. It does not see the higher TIA
noise gain during the overlap of the two LO phases, which can add about 1 dB.
Mixer IIP3 comes from the Verilog-A model, which is not built yet.

## Drawn blocks

The switching quad and the LO chain are drawn, each by one klayout.db script
in `layout/` with its sizes in a table at the top. `make layout` writes their
GDS to `build/gds/`, and `make extracted` extracts them with Magic
(capacitance only) and merges the parallel fingers back into one device a
switch or stage, which is the netlist every other bench simulates. Each has
a configuration of its own that runs DRC, LVS and one row on the block alone.
The figures below come from the extracted layouts, in `signoff run` of each
block's configuration.

| Block | Size | Area | Figure at tt, extracted | Configuration |
|---|---|---|---|---|
| quad | 129.0 x 94.9 um | 12,240 um2 | on-resistance 8.07 ohm | `signoff/quad.toml` |
| lo_chain | 186.9 x 134.9 um | 25,222 um2 | worst gate edge at 2.68 GHz 114 ps | `signoff/lo_chain.toml` |

The quad's four switches are split into two segments each, placed
mirror-symmetric in one row so that every switch, and so each phase pair,
is centred on the middle of the row. The RF and summing rails and the four
gate tracks run the full width of the row, so each net of a pair has the
same length. The LO chain is drawn once for LOP and mirrored below the axis
for LON, with VSSL and the substrate tap shared on the axis. Its eight stages
do not invert, so the LOP half takes its input from LIMP. `make pictures`
draws `doc/quad.png` and `doc/lo_chain.png`.

The chain's edge bench, `signoff sim signoff/lo_chain.toml chain_edge` on
the extracted chain and quad, gave these worst 10 to 90 % gate edges at
2.68 GHz and the smaller plateau-to-plateau swing of LOP and LON.

| Corner | Worst edge | Swing |
|---|---|---|
| tt | 113.9 ps | 2.78 V |
| slow_cold | 115.7 ps | 2.72 V |
| fast_hot | 113.6 ps | 2.75 V |
| slow_cold at 90 C | 120.6 ps | 2.42 V |

With both blocks put back from their extracted netlists and the other blocks
as schematics, `signoff sim signoff/ilomix.toml mixer_2g7 --corner tt` on the
eight-stage chain gave these figures with the LO at 2.68 GHz. The run took
about 12 minutes while other runs shared the machine.

| Figure | Value |
|---|---|
| Conversion gain at 2.7 GHz | 4.75 dB |
| Input match | -15.1 dB |
| Supply power | 301 mW |
| Balun loss | 0.90 dB |
| Worst LOP edge | 114 ps |
| Overlap margin | 0.31 V |

## TIA and bias block

Rf is near 140 ohm. mixer_2g0 has not been run since Rf was lowered from
near 150 ohm, and tia_twotone puts the TIA output 0.6 dB lower than before at
tt and slow_cold. The TIA's cascode base and its follower-cascode base are
driven by two-stage buffers with PMOS outputs, so no bias line that carries base current is a high-impedance node,
and the follower-cascode base reaches VDD at 3.0 V and -40 C. The tail (16 mA)
and the follower sinks (7.5 mA each) run from a reference derived from VCM.
NMOS diodes across the collectors and two diodes across each follower hold
every npn13G2 below 1.6 V up to the absolute maximum RF input of two tones of
-5 dBm (peak envelope +1 dBm), 10 dB above the maximum input. The output
clips there, and no device exceeds its limit.

The figures below come from the schematic, from `signoff sim` of each bench
at each corner with no mismatch samples. The intercept levels are two tones
of -23 and -17 dBm at the RF port, simulated with reltol 1e-6, and the
headroom figures are taken at the maximum input. The tia_overload figures at
fast_hot and the bias_loop figures at tt and fast_hot come from the cut with
Rf near 150 ohm and were not rerun.

The intercept spread at slow_cold meets its row with little margin.

| Figure | Bench | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| TIA OIP3, worse level | tia_twotone | +33.7 dBm | +31.0 dBm | +34.5 dBm | at least +20 dBm |
| Intercept spread, 6 dB apart | tia_twotone | 0.44 dB | 0.89 dB | 0.30 dB | at most 1 dB |
| Smallest TIA npn13G2 VCE, maximum input | tia_twotone | 0.46 V | 0.45 V | 0.47 V | at least 0.3 V |
| Smallest follower current, maximum input | tia_twotone | 3.0 mA | 1.5 mA | 4.6 mA | at least 0.5 mA |
| DC current per switch | tia_twotone | 0.014 mA | 0.042 mA | 0.014 mA | at most 1 mA |
| Largest npn13G2 VCE, absolute maximum input | tia_overload | 1.55 V | 1.53 V | 1.53 V | at most 1.6 V |
| Largest sg13_hv gate voltage, absolute maximum input | tia_overload | 2.37 V | 2.38 V | 2.62 V | at most 3.3 V |
| TIA loop phase margin | tia_loop | 91 deg | 91 deg | 90 deg | at least 55 deg |
| TIA open-loop gain at 20 MHz | tia_loop | 50.7 dB | 51.1 dB | 50.5 dB | at least 40 dB |
| Smallest bias loop phase margin | bias_loop | 58 deg | 58 deg | 58 deg | at least 45 deg |
| Start-up, worse of a 1 us and a 100 us ramp | startup | 0.71 us | 5.0 us | 0.43 us | at most 10 us |
| SSB noise figure at 2.0 GHz, estimate | noise | 9.0 dB | | | at most 14 dB |

Over 8 fixed-seed mismatch samples at tt, tia_twotone gave an OIP3 of +33.4
to +34.2 dBm, a smallest VCE of 0.42 V or more and a DC current of at most
0.10 mA per switch.

At slow_cold and 3.0 V the rail regulator is in dropout and its loop gain is
0.03, so bias_loop prints that gain and judges the margin of the other loops.
At 3.05 V the regulator's gain is 0.06, and at 3.1 V it has 101 degrees of
margin. At 3.2 V the bias_loop operating point does not converge at
slow_cold, so that case has no figure yet. The largest VCE at the absolute
maximum input lies above the 1.4 V design budget, though below the limit.

## Ports

| Port | Direction | Description |
|---|---|---|
| RF | input | single-ended RF, 50 ohm, 0.7 to 2.7 GHz |
| LO | input | single-ended LO, 50 ohm, -3 to +6 dBm, 20 MHz below the RF (low side), AC-coupled inside |
| IFP, IFN | output | differential IF at 20 MHz, DC-coupled at VCM, for a 400 ohm differential load |
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | substrate and ground |

The maximum RF input is two tones of -15 dBm each (peak envelope -9 dBm).

## Quick start

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with
numpy and pytest, and the project's sign-off command `signoff`. On a fresh
machine, run the whole mixer at typical and print its gain and power with

    make mixer

and run the measurement tests with

    make test

`make bench BENCH=tia_twotone CORNER=slow_cold` runs one bench at one corner,
and `make signoff` runs the whole sign-off. `.ci/run` installs the packages it
uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints the list of open items.

## Sign-off

`signoff` is the sign-off tool this project needs. It runs the benches at the
corners tt, slow_cold and fast_hot and holds each figure to the locked limits
in `signoff/ilomix.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list `signoff/pending`, which names every row not yet met and every
part not yet built, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top `ilomix` |
| `benches/` | plain ngspice decks, one a bench, and the probe generator |
| `measure/` | Python measurements that turn a deck's records into figures |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review table and design failure notes |
