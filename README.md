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
of thick-oxide devices running on a span of about 3.03 V that a push-pull
regulator holds below VDD. The LO amplifier at the LO port is an npn13G2 pair
that steers a limited current, so it clips without saturating.

```
 RF ──[RF balun n=0.75, CT]── RFP/RFN ──[quad 4× hv NMOS]── SUMP/SUMN ──[TIA Rf‖Cf, Cv]── IFP/IFN ──(400 Ω)
                    │ RFCT                 ▲ AC-coupled gates, bias VG0
                    └── VCM ◄─[bias: PTAT, VCM, VG0, bleed servo, push-pull VSSL regulator]
 LO ──[LO amp, steered pair, R2/R1 = 4]── LOA ──(÷1.8)──[limiter + EF]── LIMP/LIMN ──[LO chain, 2 × 8 inverters, VDD..VSSL]── LOP/LON
```

## Results

The whole-mixer figures come from the extracted core: the quad and the LO
chain are simulated from their layouts, extracted with capacitance only,
while the LO amplifier, the limiter, the TIA and the bias block are
schematics. The LO path figures take the extracted chain and quad too, and
the other block figures come from the schematic. Every figure in this
section comes from one `signoff run signoff/ilomix.toml`, run by `.ci/run`
in a clean clone of revision 155b99f with an empty HOME (1160 s of wall time
for the whole of `.ci/run`). It ended SIGNOFF OPEN for ilomix, because the
supply power at tt and the current per NX at tt miss and both are on
`signoff/pending`, and SIGNOFF PASS for quad and lo_chain. The datasheet's
results table, `doc/results.rst`, holds every row of the same run.

| Figure | Bench | tt | slow_cold | fast_hot | Specification |
|---|---|---|---|---|---|
| Conversion gain, 0.7 GHz | mixer_0g7 | 4.71 dB | 6.22 dB | 3.10 dB | at least 0 dB |
| Conversion gain, 2.0 GHz | mixer_2g0 | 5.09 dB | 6.40 dB | 3.61 dB | at least 0 dB |
| Conversion gain, 2.7 GHz | mixer_2g7 | 4.76 dB | 6.12 dB | 3.17 dB | at least 0 dB |
| Gain change, LO -3 to +6 dBm, at the maximum input | lo_drive | 0.03 dB | 0.03 dB | 0.01 dB | at most 0.5 dB |
| Small-signal gain less the gain at the maximum input | mixer_2g0 | -0.001 dB | -0.003 dB | -0.001 dB | at most 0.2 dB (project) |
| TIA OIP3, worse of two levels 6 dB apart | tia_twotone | +33.7 dBm | +31.0 dBm | +34.5 dBm | at least +20 dBm |
| TIA intercept difference between the two levels | tia_twotone | 0.44 dB | 0.90 dB | 0.31 dB | at most 1 dB (project) |
| TIA loop phase margin | tia_loop | 91.0 deg | 91.3 deg | 90.2 deg | at least 55 deg |
| TIA open-loop gain at 20 MHz | tia_loop | 50.7 dB | 51.1 dB | 50.5 dB | at least 40 dB (plan) |
| LO amplifier loop phase margin | lo_amp_loop | 91.0 deg | 91.9 deg | 89.5 deg | at least 45 deg |
| LO amplifier phase margin at its lower crossing | lo_amp_loop | 143.9 deg | 144.0 deg | 143.4 deg | at least 45 deg (project) |
| Smallest bias loop phase margin | bias_loop | 58.4 deg | 58.1 deg | 58.3 deg | at least 45 deg |
| Bias start-up, supply ramped from 0 V in 20 us and in 100 us (ramps of 20 us or slower) | startup | 1.97 us | 4.98 us | 0 us (settled within the ramp) | at most 10 us |
| Largest npn13G2 VCE of the bias block, TIA and quad, same ramps | startup | | | 1.53 V | at most 1.6 V at 3.6 V, 90 C; 1.53 V with tt and with ss there (project) |
| Largest sg13_hv gate voltage of the bias block, TIA and quad, same ramps | startup | 2.31 V | 2.01 V | 2.62 V | at most 3.3 V (project) |
| Largest reverse VBE of the bias block, TIA and quad, same ramps | startup | 0.75 V | 0.83 V | 0.66 V | at most 1.0 V (project) |
| Largest LO chain span VDD - VSSL, same ramps | startup | 3.19 V | 2.97 V | 3.17 V | at most 3.3 V; 3.21 V with ss at 3.6 V, 90 C (project) |
| Largest npn13G2 VCE of the LO amplifier and limiter, 20 us ramp, LO on | startup_lo | | | 1.44 V | at most 1.6 V at 3.6 V, 90 C; 1.45 V with tt and with ss there (project) |
| SSB noise figure at 2.0 GHz, estimate from .noise | noise | 9.1 dB | | | at most 14 dB |
| Supply power, LO at 1.98 GHz | mixer_2g0 | 307 mW (unmet) | 230 mW | 377 mW | at most 300 mW at tt |
| RF-port S11 at 2.0 GHz (stretch) | mixer_2g0 | -13.6 dB | -12.2 dB | -14.2 dB | at most -10 dB |
| Largest npn13G2 VCE, whole mixer, LO -3 to +6 dBm | lo_drive | 1.45 V | 1.44 V | 1.54 V | at most 1.6 V |
| Largest sg13_hv gate voltage, LO started from idle | lo_drive | 3.08 V | 3.00 V | 3.03 V | at most 3.3 V |
| Largest collector current per NX, LO -3 to +6 dBm | lo_drive | 2.30 mA (unmet) | 2.25 mA | 2.31 mA | at most 2.2 mA at tt (plan), 3 mA elsewhere |
| Smallest TIA npn13G2 VCE, whole mixer at the maximum input | lo_drive | 0.51 V | 0.47 V | 0.51 V | at least 0.3 V (project) |
| Smallest TIA npn13G2 VCE, TIA at the maximum input | tia_twotone | 0.46 V | 0.42 V | 0.47 V | at least 0.3 V (project) |
| Largest npn13G2 VCE at the absolute maximum input | tia_overload | 1.55 V | 1.53 V | 1.52 V | at most 1.6 V (project) |
| Largest sg13_hv gate voltage, LO stopped for 20 ns | lo_gap | 3.07 V | 3.01 V | 3.03 V | at most 3.3 V (project) |
| Largest span, LO stopped for 20 ns | lo_gap | 3.08 V | 2.98 V | 3.07 V | at most 3.10 V (project) |
| Largest span, chain load stepped 40 to 10 mA | rail_step | 3.09 V | 2.99 V | 3.08 V | at most 3.10 V (project) |
| Worst LO-port S11, 0.68 and 2.68 GHz, -3 to +6 dBm | lo_path | -20.2 dB | -17.4 dB | -18.0 dB | at most -10 dB (project) |
| Smallest LO amplifier pair VCE, LO path | lo_path | 0.59 V | 0.63 V | 0.56 V | at least 0.3 V (project) |
| Gate edge at 2.68 GHz, LO path | lo_path | 98 ps | 100 ps | 102 ps | at most 140 ps (project) |
| Overlap margin at 2.68 GHz, LO path | lo_path | 0.42 V | 0.35 V | 0.48 V | at least 0 V (project) |
| Overlap margin at 2.68 GHz, whole mixer | mixer_2g7 | 0.40 V | 0.34 V | 0.46 V | at least 0 V (project) |
| Duty at 2.68 GHz, LO path | lo_path | 50.3 % | 50.5 % | 49.8 % | 46 to 54 % (project) |
| Chain current at 1.98 GHz, LO path | lo_path | 37.2 mA | 33.7 mA | 38.9 mA | 42 mA (plan) |
| Mixer IIP3 at 2.0 GHz, two tones of -15 dBm, model | model | +27.4 dBm | +21.7 dBm (model only) | +30.4 dBm (model only) | at least +15 dBm (stretch +22 dBm) |
| Model minus transistor conversion gain at 2.0 GHz | model | 0.27 dB | 0.30 dB | 0.39 dB | at most 0.5 dB |

A blank cell is a corner that the row does not judge. Over eight
fixed-seed mismatch samples at tt the same run gave a TIA OIP3 of +33.6 to
+34.2 dBm, a DC current per switch of 0.14 mA or less and a smallest TIA
VCE of 0.43 to 0.47 V (tia_twotone), and an overlap margin of 0.37 to
0.47 V at 2.68 GHz (lo_path_2g68). The eight samples at ss, 3.0 V, 90 C gave
109.5 to 111.0 ps of gate edge, 0.37 to 0.45 V of overlap margin and 48.6
to 50.4 % duty.

Mixer IIP3 comes from the Verilog-A model (`model/ilomix.va`), which the
`model` bench fits at each corner from block runs of the LO path, one switch
of the quad and the TIA, and runs with two tones at 2.000 and 2.005 GHz. The
same bench compares the model's conversion gain at 2.0 GHz with one
whole-mixer transistor run. The datasheet, `doc/datasheet.rst`, describes the
model, its coefficients and where each comes from. The transistors, run once
outside CI with `make iip3-transistor` at tt on an earlier revision, gave an
IIP3 of +23.3 dBm at two tones of -15 dBm, 4.5 dB below the model of that
revision, and the cause of the difference was not found (datasheet,
Behavioural model). The model is not held to the transistors at slow_cold
or fast_hot. How far its +21.7 and +30.4 dBm there lie from the transistors
has not been measured, and at tt the model read high.

The noise figure is an estimate. ngspice has no periodic noise analysis, so
the bench holds the switches in one state and adds the folding factor pi^2/4
(3.9 dB) of ideal square-wave commutation. It does not see the higher TIA
noise gain during the overlap of the two LO phases, which can add about 1 dB.

The TIA headroom in the whole mixer counts the pair, the cascodes, the
followers and their cascodes, not the diode-connected clamp devices, which
cannot saturate. Open rows, parts not yet built and their reasons are in
`signoff/pending`, which `.ci/run` prints.

## How it meets the device limits

The sg13_hv gates are meant to stay within 3.3 V. The LO chain runs between
VDD and VSSL, a rail that the bias block regulates to about VDD - 3.03 V, so a
chain gate sees the span and the overshoot of its edges. The rail reference
sits near its zero-TC point, and the regulator is push-pull: a 2000 um shunt
sinks the chain's current, and an npn13G2 source from VDD, whose base a fast
common-gate sense drives, catches VSSL within a few ns when the chain's
current falls faster than the shunt follows. The span then holds within
3.10 V through an LO pause and through a step of the chain's current from
40 to 10 mA (lo_gap, rail_step).

Behind its AC-coupled, self-biased front, every chain stage is DC-coupled or
coupled at a ratio of 0.35, so an input that settles at its threshold while
its driver rests at a rail can be carried only 0.35 of the span from there.
The switch gates are AC-coupled from the chain and biased at VG0, so they
swing around VG0 while the channel sits at VCM, and their coupling ratio of
about 0.58 keeps a full first edge after an idle spell within the limit.
lo_drive starts every run from the operating point without LO, and lo_gap
stops a +6 dBm LO for 20 ns and starts it again. ``make lo-gap-long`` does the
same with a 1 us pause outside CI, because the chain runs free at about
390 MHz when the LO is absent and the solver follows it through the pause.
That free-running is open on `signoff/pending`.

Every npn13G2 stays below its 1.6 V BVCEO. The TIA pair and the limiter pair
are cascoded, the TIA followers carry an npn cascode whose base is driven
rail to rail, and the LO amplifier's pair sits under sg13_hv cascodes. The
pair steers a tail of 8.6 mA and clamps at its base take the input current
beyond it, so the pair keeps its VCE at every LO power (lo_path, lo_drive). lo_drive measures at most 1.54 V at 3.6 V and 90 C with the
RF at its maximum input. At the absolute maximum input the output clips, and
NMOS diodes across the TIA collectors and diode pairs across the followers
hold every npn13G2 at 1.55 V or less (tia_overload).

At power-up the tails come on with the supply, faster than the bleeder servo
can slew its gate line, so the TIA and its replica lose their collectors for
a moment. An NMOS from the servo output to the replica's output then pulls
the bleeders on until the replica is within a VT of its target, and two
diodes hold the replica's follower cascode base within two VBE of the
replica collector. In the rail catch, whose sense stays off until its slow
trim lifts it, the mirror drives the source's base through a PMOS cascode
on VSSL, and a base-collector diode keeps that base within 0.85 V below the
rail. The supply may rise from 0 V to VDD in 20 us or slower: a faster ramp
lifts the LO chain's span VDD - VSSL, which the chain's stages put across
their gates, above 3.3 V, because the rail's error amplifier takes about
0.5 us to release the shunt once VDD passes the span's target. The startup
bench ramps the supply in 20 us and in 100 us and holds every device of the
bias block, the TIA and the quad, and the span, to its limits through both
ramps (rows startup_gate_stress, startup_span, startup_reverse_vbe and, at
3.6 V and 90 C with ff, tt and ss transistors, startup_npn_vce and
startup_npn_vce_hot). The startup_lo bench holds the LO amplifier and the
limiter through a 20 us ramp with the LO on (startup_lo_npn_vce and
startup_lo_npn_vce_hot). At slow_cold the 20 us ramp gives
1.66 V of VCE, where no row holds it (`signoff/pending`).

## Drawn blocks

The switching quad and the LO chain are drawn, each by one klayout.db script
in `layout/` with its sizes in a table at the top. `make layout` writes their
GDS to `build/gds/`, and `make extracted` extracts them with Magic
(capacitance only) and merges the parallel fingers back into one device a
switch or stage, which is the netlist the whole-mixer benches simulate. Each
block has a configuration of its own of kind analog, which runs DRC, LVS,
extraction and one row on the block alone. The sizes are those that the
layout scripts print, and the areas and figures come from the runs of these
configurations in the clean-clone CI run of 7e89d98, which passed DRC and
LVS (12 devices and 9 ports of the quad, 52 devices and 7 ports of the
chain).

| Block | Size | Area | Figure at tt, extracted | Configuration |
|---|---|---|---|---|
| quad | 129.0 x 94.9 um | 12,240 um2 | on-resistance 8.07 ohm | `signoff/quad.toml` |
| lo_chain | 206.0 x 124.9 um | 25,738 um2 | worst gate edge at 2.68 GHz 104 ps | `signoff/lo_chain.toml` |

The quad's four switches are split into two segments each, placed
mirror-symmetric in one row so that every switch, and so each phase pair,
is centred on the middle of the row. The RF and summing rails and the four
gate tracks run the full width of the row, so each net of a pair has the
same length. The LO chain is drawn once for LOP and mirrored below the axis
for LON, with VSSL and the substrate tap shared on the axis. Its rails are
8 um of Metal1 with a Metal2 strap, which carry a chain's 22 mA within the
kit's current density. Its eight stages do not invert, so the LOP half takes
its input from LIMP. `make pictures`
draws the two pictures below from the GDS.

![Switching quad](doc/quad.png)

![LO chain](doc/lo_chain.png)

The chain's edge bench, `signoff sim signoff/lo_chain.toml chain_edge` on
the extracted chain and quad, driven by 0.7 V sines through 50 ohm in place
of the limiter, gave these worst 10 to 90 % gate edges at 2.68 GHz and the
plateau-to-plateau swing of LOP and LON, in the CI run of 7e89d98 and, at
90 C, in a `signoff sim` run of the same revision.

| Corner | Worst edge | Swing |
|---|---|---|
| tt | 104.0 ps | 2.94 V |
| slow_cold | 105.1 ps | 2.90 V |
| fast_hot | 105.4 ps | 2.86 V |
| slow_cold at 90 C | 110.8 ps | 2.56 V |

## TIA and bias block

The mixer converts with about +4.7 dB at 2.0 GHz (Rf near 140 ohm). Its cascode
base and its follower-cascode base are driven by two-stage buffers with PMOS
outputs, so no bias line that carries base current is a high-impedance node,
and the follower-cascode base sits within 0.05 V of VDD at 3.0 V and -40 C.
The tail (16 mA) and the follower sinks (7.5 mA each) run from a reference
derived from VCM, so the TIA draws about 31 mA against its 26 mA budget. The
absolute maximum RF input is two tones of -5 dBm (peak envelope +1 dBm), 10
dB above the maximum input. The output clips there, and no device exceeds its
limit.

At slow_cold and 3.0 V the rail regulator is in dropout, so bias_loop prints
its largest gain and judges the margin of the loops that reach a gain of one.
Project rows judge the loops at 3.05, 3.1 and 3.2 V, as the regulator leaves
dropout.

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

You need ngspice 45, OpenVAF, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout
with its Python module, Magic, Netgen, Python 3 with numpy and pytest, and the
project's sign-off command `signoff`. On a fresh machine, you draw and
extract the quad and the LO chain, then run the whole mixer at typical and
print its gain and power, with

    make mixer

and run the measurement tests with

    make test

`make bench BENCH=tia_twotone CORNER=slow_cold` runs one bench at one corner,
and `make signoff` runs the whole sign-off. These three targets draw and
extract the layouts first where their sources changed. Every bench prints its
simulated span (sim_span_ns) and the CPU time of its analyses (cpu_s).
`make lo-gap-long` runs the LO path through a 1 us LO pause at the three CI
corners, at ss, 3.0 V, 90 C and at ff, 3.6 V, -40 C, outside CI. `make iip3-transistor` runs the
whole mixer with two tones at tt at -21, -15 and -9 dBm a tone, each level
beside a run of each tone alone, and prints the IIP3 and the IM3 slopes. It
took 19,359 s of CPU time (3855 s on eight shared cores), is not part of CI,
and its result stands beside the model's in the datasheet: the transistors
gave +23.3 dBm at the maximum input, 4.5 dB below the model. `make im3` is
the older two-tone run at -21 and -18 dBm a tone with a one-tone floor
beside it. On an earlier cut of the chain it resolved no product above the
tone's settling skirt, about 4.5 hours of CPU time. `make probes` regenerates the stress probes of
lo_drive, tia_overload, lo_gap and startup after a netlist change, and a test fails
while they are stale.

After a sign-off run, `make datasheet RUN=build/signoff/ilomix LABEL="sign-off
run of REVISION"` writes the result tables and plots of the datasheet,
`doc/datasheet.rst`, from that run. It needs matplotlib, which it installs
when it is missing, and CI does not run it.

`.ci/run` installs the packages it uses, runs `make test`, draws and
extracts the layouts, then runs `signoff run` on every configuration in
`signoff/`, and prints the list of open items and its wall time.

## Sign-off

`signoff` is the sign-off tool this project needs. It runs the benches at the
corners tt, slow_cold and fast_hot and holds each figure to the locked limits
in `signoff/ilomix.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list `signoff/pending`, which names every row not yet met and every
part not yet built, with its reason. `doc/design_review.rst` lists the faults
found in the plan with the run that covers each, `doc/failures.rst` the design
failures with their causes and fixes, and `doc/crossings.rst` the runs at the
crossing corners.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top `ilomix` |
| `layout/` | one klayout.db script a drawn block, the finger merge and the picture script |
| `benches/` | plain ngspice decks, one a bench, the probe generator and the long runs' configuration |
| `measure/` | Python measurements that turn a deck's records into figures, and the model's coefficient fits |
| `model/` | the Verilog-A mixer model, its bench and the whole-mixer transistor intercept |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | datasheet with its generated tables and plots and their script, design review table, design failure notes, crossing runs and layout pictures |
