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

Every figure below comes from the schematic (no layout is drawn yet), from
one `signoff run signoff/ilomix.toml` of the benches named in the table.
Figures at fast_hot are missing where the whole-mixer operating point did not
converge there; `signoff/pending` lists those rows.

| Figure | Bench | tt | slow_cold | Specification |
|---|---|---|---|---|
| Conversion gain, 0.7 GHz | mixer_0g7 | 7.4 dB | 8.8 dB | at least 0 dB |
| Conversion gain, 2.0 GHz | mixer_2g0 | 7.9 dB | 9.1 dB | at least 0 dB |
| Conversion gain, 2.7 GHz | mixer_2g7 | 7.0 dB | 8.7 dB | at least 0 dB |
| Gain change, LO -3 to +6 dBm | lo_drive | 0.04 dB | 0.01 dB | at most 0.5 dB |
| TIA OIP3 (fast_hot +29.2 dBm) | tia_twotone | +27.3 dBm | +24.1 dBm | at least +20 dBm |
| TIA loop phase margin | tia_loop | 86 deg | 89 deg | at least 55 deg |
| LO amplifier loop phase margin (fast_hot 53 deg) | lo_amp_loop | 56 deg | 57 deg | at least 45 deg |
| Bias start-up (fast_hot 0.57 us) | startup | 0.89 us | 1.12 us | at most 10 us |
| SSB noise figure at 2.0 GHz, estimate from .noise | noise | 8.7 dB | | at most 14 dB |
| Supply power, LO at 1.98 GHz | mixer_2g0 | 243 mW | | at most 300 mW |
| RF-port S11 at 2.0 GHz (stretch) | mixer_2g0 | -13.9 dB | -13.6 dB | at most -10 dB |
| Largest npn13G2 VCE | lo_drive | 1.51 V | 2.08 V (unmet) | at most 1.6 V |
| Largest sg13_hv gate voltage | lo_drive | 3.20 V | 3.13 V | at most 3.3 V |
| TIA open-loop gain at 20 MHz | tia_loop | 46.8 dB | 46.4 dB | at least 40 dB (plan) |

The noise figure is an estimate. ngspice has no periodic noise analysis, so
the bench holds the switches in one state and adds the folding factor pi^2/4
(3.9 dB) of ideal square-wave commutation. It does not see the higher TIA
noise gain during the overlap of the two LO phases, which can add about 1 dB.
Mixer IIP3 comes from the Verilog-A model, which is not built yet.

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
