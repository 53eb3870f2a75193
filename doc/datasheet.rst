ilomix datasheet
================

ilomix is a wideband passive current-commuting down-conversion mixer, a hard
macro for a cellular basestation receiver in IHP SG13G2 at 3.3 V. You feed it
a single-ended RF signal from 0.7 to 2.7 GHz and an LO 20 MHz below it, both
from 50 ohm, and it delivers a 20 MHz differential IF into a 400 ohm load
with a few dB of conversion power gain.

A step-down RF balun (turns ratio 0.75, centre tap at VCM) feeds a quad of
sg13_hv NMOS switches, which commute the RF current into the virtual ground
of an HBT transimpedance amplifier (TIA). Every node of the RF path carries
current at low impedance, so the TIA sets the linearity. The TIA is a
cascoded npn13G2 pair with Rf and Cf feedback and emitter-follower outputs.
It has no common-mode feedback. PMOS sources bleed seven eighths of its
collector current, and a slow replica servo sets them so that the output
common mode equals VCM. The LO path amplifies the 50 ohm sine in a steered
npn13G2 pair that clips at about 1 V peak to peak, limits it in a cascoded
HBT pair, and squares it into two overlapping phases
with two chains of eight thick-oxide inverters. The chains run on a span of
about 3.03 V that a push-pull regulator in the bias block holds below VDD. The switch gates are
AC-coupled from the chains and biased from VG0, so the two phases cross above
the switches' turn-on at every corner.

::

    RF ──[RF balun n=0.75, CT]── RFP/RFN ──[quad 4× hv NMOS]── SUMP/SUMN ──[TIA Rf‖Cf, Cv]── IFP/IFN ──(400 Ω)
                       │ RFCT                 ▲ AC-coupled gates, bias VG0
                       └── VCM ◄─[bias: PTAT, VCM, VG0, bleed servo, push-pull VSSL regulator]
    LO ──[LO amp, steered pair, R2/R1 = 4]── LOA ──(÷1.8)──[limiter + EF]── LIMP/LIMN ──[LO chain, 2 × 8 inverters, VDD..VSSL]── LOP/LON

The balun is a lumped transformer model (9 nH primary, coupling 0.95, Q of 20
at 2 GHz) outside the drawn core. The switching quad and the LO chain are
drawn. The LO amplifier, the limiter, the TIA and the bias block are
schematics.

Ports
-----

The top subcircuit ``ilomix`` in ``cells/ilomix.spice`` contains every block
and the RF balun, so you connect only the two 50 ohm sources, the load and
the supply.

.. list-table::
   :header-rows: 1
   :widths: 12 12 36 40

   * - Name
     - Direction
     - Level and impedance
     - Description
   * - RF
     - input
     - 50 ohm single-ended. The balun primary gives it a DC path to VSS.
       Two tones of -15 dBm each at most in operation.
     - RF input, 0.7 to 2.7 GHz, into the primary of the RF balun
   * - LO
     - input
     - 50 ohm single-ended, AC-coupled inside through 25 pF, -3 to +6 dBm
     - LO input, 20 MHz below the RF (0.68 to 2.68 GHz)
   * - IFP, IFN
     - output
     - DC-coupled at VCM (about 1.3 V), for a 400 ohm differential load
     - Differential IF at 20 MHz from the TIA's emitter followers
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - Supply of every block. The LO chain runs from VDD down to the
       regulated rail VSSL.
   * - VSS
     - ground
     - 0 V
     - Ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 3.0 to 3.6 V
     - The chain's rail regulator is in dropout at 3.0 V, where the chain
       runs on the whole supply.
   * - Supply ramp
     - 0 V to VDD in 20 us or slower
     - A faster ramp lifts the LO chain's span above the 3.3 V gate limit.
       The start-up rows cover 20 us and 100 us ramps of the bias block, the
       TIA and the quad, and a 20 us ramp of the LO amplifier and the
       limiter with the LO on.
   * - Temperature
     - -40 to 90 C
     -
   * - RF frequency
     - 0.7 to 2.7 GHz
     - 50 ohm source
   * - LO power
     - -3 to +6 dBm
     - 50 ohm source, 20 MHz below the RF
   * - IF
     - 20 MHz
     - 400 ohm differential load
   * - Maximum RF input
     - two tones of -15 dBm each (peak envelope -9 dBm)
     - No TIA follower cuts off and no npn13G2 saturates (rows
       ``dr14_follower_current`` and ``dr12_tia_min_vce``).
   * - Absolute maximum RF input
     - two tones of -5 dBm each (peak envelope +1 dBm)
     - The output clips, and no device of the TIA path exceeds its
       voltage limit (``tia_overload`` rows).

The sign-off corners are tt (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C,
wcs passives and HBT) and fast_hot (ff, 3.6 V, 90 C, bcs passives and HBT).
Slow is cold for headroom, and fast is hot at 3.6 V, where npn13G2
breakdown and thick-oxide stress are worst. Some rows also hold a crossing
of a corner with another temperature or supply, such as ss at 3.0 V and
90 C, the speed corner of the thick-oxide chain. The runs at the other
crossings of these ranges are listed in the Crossing runs document.

Results
-------

The table below holds every row of the specification and every row that the
project added, at every corner. Whole-mixer benches (mixer_0g7, mixer_2g0,
mixer_2g7, lo_drive) and the LO path benches simulate the quad and the LO
chain from their extracted layouts, with capacitance only and the parallel
fingers merged back into one device, and the other blocks from their
schematics. The TIA benches hold the extracted quad in one state and feed it
from the RF source's equivalent at IF. The model rows (``iip3_2g0``, its
stretch and ``model_agreement``) come from the Verilog-A model described
under Behavioural model, with the coefficients that the model bench fits at
the same corner.

.. include:: results.rst

The plots below are drawn from the same run as the table, and the title of
each names the run and the blocks that it simulated from their layouts. The
plotting script computes every gain exactly as the sign-off post scripts do
and stops if a record disagrees with the table, so a plot cannot come from
another run than its table.

.. figure:: gain_frequency.png
   :alt: Conversion gain against RF frequency at three corners

   Conversion power gain at 0.7, 2.0 and 2.7 GHz with the LO at 0 dBm, from
   the records of mixer_0g7, mixer_2g0 and mixer_2g7, taken over the last
   50 ns of each 75 ns run.

.. figure:: gain_lo_power.png
   :alt: Conversion gain against LO power at three corners

   Conversion power gain at 2.0 GHz with the LO at -3, 0 and +6 dBm, from the
   three runs of lo_drive, which apply the maximum input as one tone of
   -9 dBm.

.. figure:: tia_spectrum.png
   :alt: TIA output spectrum with two tones

   Output spectrum of the TIA at tt with two tones of -17 dBm at the RF port,
   from tone phasors at every multiple of 1 MHz over the last microsecond of
   the tia_twotone record. The bench leaves the balun's loss out, so its
   drive errs high. The IM3 products at 19 and 22 MHz stand far above the
   numerical floor of the bins around them, so the intercept is not read at
   the floor.

.. figure:: tia_im3.png
   :alt: TIA tone and IM3 power against input level

   Filled markers: TIA output tone and IM3 power at the two intercept levels
   of tia_twotone at each corner, with lines of slope 1 and 3 from the higher
   level to their intercept. Open markers: the whole mixer's tone and worse
   IM3 product from the Verilog-A model at four levels, from the model
   bench's record (``model_im3.json`` in its run folder).

Behavioural model
-----------------

The mixer's IIP3 is judged on a Verilog-A model (``model/ilomix.va``,
module ``ilomix_model``), compiled by OpenVAF and run in ngspice between the
RF balun and the 400 ohm load. The model is continuous in time and uses no
events. Its ports are the balun's secondary (``rfp``, ``rfn``), an LO phase
voltage (``lo``, one volt peak in the bench), the IF outputs (``ifp``,
``ifn``) and the common-mode reference (``cm``).

The LO commutes the RF current through two smooth weights,
0.5 (1 + tanh((V(lo) + lo_overlap) / lo_width)) for the LOP switches and the
same with -V(lo) for the LON switches. Each of the four switches is a
conductance of that weight over an on-resistance, which is a cubic in the
gate-to-channel voltage about its value at the channel's rest level. Each
summing node carries the TIA's input: a capacitance beside an amplifier
branch whose resistance rises as the loop gain falls (sum_res in series with
sum_shunt parallel to sum_ind) and bends with the current
(sum_res * i + sum_res3 * i^3). The differential branch current drives the
transimpedance zt1 i + zt2 i^2 + zt3 i^3 through one output pole into the
load.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameters
     - Meaning
     - Block run of the model bench
   * - lo_width, lo_overlap
     - Width and overlap of the commutation, in volts of the LO phase voltage
     - LO path at 1.98 GHz and 0 dBm (the whole mixer's LO), gate levels,
       10-90 % edge and the crossing above switch turn-on
   * - gate_on, channel_ref, ron0 to ron3
     - Gate level in the on phase, channel rest level (VCM), on-resistance cubic
     - One switch of the drawn quad with its gate at that level, channel swept
       0.3 V either side of VCM with 10 mV across it
   * - sum_cap, sum_res, sum_shunt, sum_ind
     - Summing-node network
     - TIA and bias block with the quad held off, AC input impedance from
       10 MHz to 8 GHz
   * - zt1, pole_hz
     - Transimpedance into the 400 ohm load and its output pole
     - The same AC run, transfer over the amplifier branch's share
   * - zt2, zt3, sum_res3
     - Curvature of the output and of the summing-node voltage
     - TIA with the held quad and the RF source's equivalent at IF, two
       tones at 20 and 25 MHz at the maximum input

The model's conversion gain is not a coefficient of its own. It follows
from the commutation, the switch, the summing-node network and the
transimpedance, which is what ``model_agreement`` puts to the test. No
coefficient is typed in or carried from another corner. The bench
(``python3 -m model.bench``, the ``model`` bench of ``signoff/ilomix.toml``)
runs these blocks through the corner's sign-off header and netlist, fits
the coefficients (``measure/fit.py``), and runs the model with RF tones at
2.000 and 2.005 GHz and the LO at 1.98 GHz, at -27, -21, -15 and -9 dBm a
tone. It prints ``iip3_dbm`` at -15 dBm a tone, the maximum input, from the
worse of the two IM3 products. Each product must stand 10 dB above what the
same two tones leave in its bin through a linear card (every curvature set
to zero), or the bench gives no figure. The model's conversion gain at
2.0 GHz is compared with one whole-mixer transistor run of 60 ns beside it
(``gain_error_db``). The results table above holds both rows at each corner.

The model takes the TIA's curvature at the maximum input and at the IF tones
where the mixer's products land, so it holds what the TIA does there but
not a harder limit that would set in above that input. The switch's
on-resistance is taken with its gate held at a DC level. In the mixer the
AC-coupled gate can follow the channel in part, which the model leaves out,
and how much that changes the switch's share of the IM3 was not measured.

The transistors were held to the model once, outside CI, by
``make iip3-transistor``: the whole mixer at tt (extracted quad and chain,
other blocks schematic) with the same tones at -21, -15 and -9 dBm a tone,
reltol 1e-5, 50 ns of settling and a 200 ns record. Each level also runs
each tone alone, and both single-tone records are taken off the two-tone one
in the IM3 bins, because each tone's settling skirt lies 30 to 40 dB above
the products there (DR-16 of the design review). The run took 3855 s of
wall time and 19,359 s of CPU on 8 cores, which it shared with another
sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Tone level
     - Worse IM3, transistors
     - IIP3, transistors
     - Worse IM3, model
     - IIP3, model
   * - -21 dBm
     - -100.3 dBm
     - +21.0 dBm
     - -114.0 dBm
     - +27.8 dBm
   * - -15 dBm
     - -86.9 dBm
     - +23.3 dBm
     - -95.9 dBm
     - +27.8 dBm
   * - -9 dBm
     - -48.2 dBm
     - +12.8 dBm
     - -77.9 dBm
     - +27.8 dBm

They do not agree. At the maximum input the transistors give 4.5 dB less
IIP3 than the model, and at -21 dBm a tone 6.8 dB less. The transistors'
IM3 rises 2.1 to 2.2 dB for each dB from -21 to -15 dBm, not 3, and 6.4 to
6.8 dB for each dB from -15 to -9 dBm, where the output stage begins to
limit and the single-tone skirt is as large as the product. So the +12.8 dBm
at -9 dBm is no cubic intercept. At -21 and -15 dBm the residue at each
tone stands 5.5 to 6 dB above the IM3 product, as a cubic term puts it, so
those products are taken as distortion and not as the floor. The cause of
the difference was not found. Candidates that the model leaves out are the
RF voltage moving each switch's turn-on instant and the up-converted
currents that reach the TIA input. The transistor IIP3 at the maximum
input, +23.3 dBm at tt, still meets the +15 dBm of iip3_2g0. The model is
not held to the transistors at slow_cold or fast_hot, so how far its
intercept there lies from theirs has not been measured.

The planted circuit fault of the model
(``tests/faults/tia_feedback_resistors_swapped.patch``) draws the TIA
feedback resistors with width and length swapped, four times their
resistance. In ``signoff sim`` runs of the model bench on a patched copy,
the conversion gain rose by about 11 dB and the model's IIP3 fell to
-3.2 dBm at tt, -3.7 dBm at slow_cold and -2.6 dBm at fast_hot, while the
model and the transistors still agreed on the gain within 0.33 dB. Sign-off
runs it as a fault entry and requires iip3_2g0 to fail.

Noise figure
------------

The SSB noise figure at 2.0 GHz is an estimate, and the row says so. ngspice
has no periodic noise analysis, so the noise bench runs ``.noise`` at the
20 MHz IF with the switches held in one state, the LOP pair on at its steady
gate level and the LON pair off. The balun is the same model with every
inductance scaled by 100, so at 20 MHz it presents its 2 GHz impedances with
its Q of 20 kept. The source resistor is at 290 K and the 400 ohm load is
noiseless. The bench adds the folding factor of ideal square-wave
commutation, pi^2/4 (3.92 dB), to the held-state figure, because the held
switch passes all of the source noise while the wanted sideband converts
with (2/pi)^2 of the held-state power gain. The estimate does not see the
higher TIA noise gain while the two LO phases overlap, which can add about
1 dB. The specification states the noise figure at typical only.

Device voltage limits
---------------------

Every sg13_hv device must keep its gate-source and gate-drain voltage within
3.3 V, and every npn13G2 must stay below its BVCEO of 1.6 V at 3.6 V and
90 C, signal swing included. The design budget is 1.4 V of VCE at the
operating point, under 1.0 V of reverse VBE, and at most 2.2 mA per NX at
typical (3 mA per NX anywhere).

**Thick-oxide gates.** The LO chain runs between VDD and VSSL, a rail that
the bias block holds at about VDD - 3.03 V, or near VSS where that would lie
below it. The rail reference (an npn13G2 VBE plus a PTAT drop, rppd over
rppd) sits near its zero-TC point. The regulator is push-pull. A 2000 um
sg13_hv shunt sinks the chain's current under a slow error amplifier, and an
npn13G2 source from VDD, driven by a fast common-gate sense of VSSL, catches
the rail within a few ns when the chain's current falls faster than the
shunt follows. A slow loop trims the sense so that the source stands at
about 0.3 mA. A chain gate therefore sees the span and the overshoot of its
edges, never the whole 3.6 V supply. The switch gates are
not driven from the chain directly. Each is AC-coupled from a chain output
through a 0.9 pF MIM capacitor and biased through 6.8 kohm from
VG0 = VCM + VT + 0.3 V, where VT comes from a replica switch with its source
at VCM. A gate thus swings around VG0 while its channel sits at VCM.

The coupling ratio sets the first edge after an idle LO. The 0.9 pF coupling
faces 0.24 pF (off) to 0.66 pF (on) of gate capacitance, a ratio of about
0.6. Without LO each chain phase idles at its own threshold, 0.1 to 0.2 V
below mid-span, so the first LO edge is about half a span, and even a full
3.05 V edge from a latched chain lifts a gate by only about 1.8 V (DR-10 of
the design review). lo_drive starts each of its runs from the operating point
without LO, so its first edges count in the ``hv_gate_stress`` row below.

The kit's process specification states the 3.3 V limit for gate lengths of
at least 0.6 um (NMOS) and 0.5 um (PMOS). The switches and the chain use
0.45 um, as the kit's own 3.3 V I/O level shifters do with full gate swing
(DR-7 of the design review).

Behind the chain's AC-coupled, self-biased front, stages 4, 6 and 8 are
DC-coupled and stages 5 and 7 are coupled at a ratio of 0.35 and
self-biased, which sets the duty again. An input that settles at its
threshold while its driver rests at a rail can be carried only 0.35 of the
span from there, so a pause of the LO cannot put a chain gate past a rail.
lo_gap stops a +6 dBm LO for 20 ns and starts it again, and prints the
largest gate voltage of any sg13_hv device of the LO path and the largest
span (rows ``lo_gap_gate_stress`` and ``lo_gap_span``). rail_step steps a
stand-in load of the chain from 40 to 10 mA in 1 ns and back (row
``rail_step_span``). ``make lo-gap-long`` runs a 1 us pause outside CI,
because without LO the chain runs free at about 390 MHz (see Open items).

**npn13G2 breakdown.** No npn13G2 may carry a large swing across its
collector and emitter, so every stage that swings is cascoded or takes its
swing on an sg13_hv device.

- The TIA pair has npn13G2 cascodes whose base is driven by a buffer with a
  PMOS output from a reference one VBE and 0.1 V above VCM. The pair keeps
  about one VBE of VCE, and a saturated cascode cannot drag its base line
  down.
- Each TIA follower has an npn13G2 cascode on its collector. Its base is
  driven rail to rail by a two-stage buffer with a PMOS output, from
  VCM + 1.4 VBE + 0.52 V with a gain of 1.05, so the follower and its
  cascode share VDD - VCM, and the reference falls with temperature.
- The limiter pair is cascoded, and its 0.7 V swing is the most that its
  emitter followers take below 1.6 V of VCE.
- The LO amplifier is an emitter-coupled npn13G2 pair (Nx = 16 a side)
  under sg13_hv NMOS cascodes. Its tail is split in two halves of 4.3 mA
  joined by 40 pF, so the pair steers the whole 8.6 mA at the LO and has a
  DC gain near one. The input side drives LOA through its cascode, and the
  other side's current is mirrored into LOA, so LOA swings about 1 V peak to
  peak at most. Clamps at the base (an sg13_hv follower from VDD for the
  low side, an AC-coupled npn13G2 for the high side) take the input current
  beyond what the tail can steer, so neither pair device saturates and the
  port stays matched. R2 is four units of R1 (38 ohm) in series, exactly
  four times R1. A 1.8:1 capacitive divider keeps the limiter base within
  0.5 V peak.

At the absolute maximum input the TIA output clips. NMOS diodes across the
TIA collectors then carry the idle side's load current, and a 5 kohm
keep-alive resistor with two diode-connected npn13G2 across each follower
holds its VCE. tia_overload checks this on the TIA path (the held quad, the
TIA and the bias block), not on the whole mixer.

**Power-up.** The tails come on with the supply, faster than the bleeder
servo can slew its gate line, so for a moment the TIA and its replica lose
their collectors. An NMOS from the servo output to the replica's output,
gated by the servo's reference, then pulls the bleeders on with up to
0.37 mA, and it is off once the replica is within a VT of its target. Two
diode-connected npn13G2 hold the replica's follower cascode base within two
VBE of the replica collector, so the collapsed replica cannot leave its
follower holding the supply. In the rail catch the sense is off until its
slow trim lifts it, so the mirror drives the source's base through a PMOS
cascode whose gate is on VSSL, and an npn13G2 base-collector diode from
VSSL keeps that base within about 0.85 V below the rail, which starts at
VDD.

The supply must rise from 0 V to VDD in 20 us or slower. While VDD is
below the span's target the rail's error amplifier holds the shunt fully
on, and once VDD passes the target it takes about 0.5 us to let VSSL rise,
so a ramp of 1 to 10 us carries the span, and with it the chain's gates, up
to 3.51 V (Design failures, "Span and LO amplifier through a fast supply
ramp"). The startup bench ramps the supply in 20 us and in 100 us, with the
bias block, the TIA and the quad, at a step of 1 ns or less, and takes
every device of them and the chain's span VDD - VSSL through both ramps and
the settling after each. Its rows hold every gate within 3.3 V at every
corner and at ff, 3.6 V, -40 C (``startup_gate_stress``), the span within
3.3 V at every corner, with tt and ss transistors at 3.6 V and 90 C, and at
ff, 3.6 V, -40 C (``startup_span`` and its crossings), every npn13G2 within
1.0 V of reverse VBE at every corner (``startup_reverse_vbe``) and within
1.6 V of VCE at 3.6 V and 90 C with ff, tt and ss transistors
(``startup_npn_vce``, ``startup_npn_vce_hot``).
The startup_lo bench ramps the LO amplifier and the limiter in 20 us with
the LO at 0 dBm and 1.98 GHz from the start, and its rows hold their
npn13G2 within 1.6 V of VCE at 3.6 V and 90 C with the same three
transistor corners (``startup_lo_npn_vce`` and its crossing) and their
gates within 3.3 V at the same corners (``startup_lo_gate_stress`` and its
crossing). The LO chain stands in these rows by its span, which its
rail-to-rail stages put across their gates.

The table gives the largest voltages of the run at 3.6 V and 90 C
(fast_hot) and over every corner.

.. include:: stress.rst

Drawn blocks and area
---------------------

The switching quad and the LO chain are drawn, each by a klayout.db script,
and each is judged by DRC, LVS and a row of its own in a sign-off
configuration of its own. The table gives the area that sign-off prints for
each block and the outcome of those checks in the run. The other
blocks are schematics only, so no area of the whole macro is given.

.. include:: blocks.rst

The quad's four switches are split into two segments each and placed
mirror-symmetric in one row, so each phase pair is centred on the middle of
the row. The LO chain is drawn once for LOP and mirrored below the axis for
LON, with VSSL and the substrate tap shared on the axis.

.. figure:: quad.png
   :alt: Layout of the switching quad

   Switching quad.

.. figure:: lo_chain.png
   :alt: Layout of the LO chain

   LO chain, both phases.

Open items
----------

These items of the project's pending list (``signoff/pending``, which
``.ci/run`` prints) were open when this datasheet was written.

- The LO chain runs free at about 390 MHz from rail to rail when the LO is
  absent, because its self-biased front amplifies the ripple that the back
  puts on the shared VSSL (Design failures, "Chain runs free in an LO
  pause"). No fix has been tried yet. For the same reason the 1 us LO pause
  costs about 1000 CPU seconds a corner and runs outside CI.
- No area of the whole macro is given, because only the quad and the LO
  chain are drawn, and the whole-mixer rows take the LO amplifier, the
  limiter, the TIA and the bias block as schematics.
- The EN shutdown mode and the model's per-switch commutation of the plan
  are not built yet.
- The supply power at tt (307 mW against 300 mW) and the largest current
  per NX at tt (2.30 mA against the plan's 2.2 mA) are not met.
- Through a 20 us supply ramp the bias block and the TIA reach 1.66 V of
  VCE at slow_cold, where no row holds them (Design failures, "Device
  voltages at power-up").

Regenerating the tables and plots
---------------------------------

The results, the voltage table, the block table and the four plots are
generated from one sign-off run. After ``signoff run`` on every
configuration (``.ci/run`` does this), you write them again with

::

    make datasheet RUN=build/signoff/ilomix LABEL="sign-off run of <revision>"

which installs matplotlib if it is missing, reads the run folder and the
drawn blocks' runs beside it, and stops with an error if a record or a value
is missing or disagrees with the table.
