Design failures
===============

Each entry is a case where a block missed its budget or stopped working,
with its cause and the fix. Open entries are also on ``signoff/pending``.

LO chain stalls at ss, 3.0 V, 90 C and 2.68 GHz
-----------------------------------------------

Seen in the crossing run of the LO path with the quad as its load. The chain
works at 1.98 GHz there (gate edges 122 ps and 127 ps, overlap margin 0.38 V)
but only partly at 2.3 GHz, and at 2.68 GHz LOP and LON stop toggling.

Cause: at ss and 90 C an sg13_hv inverter at fanout 2 takes 113 to 130 ps
from 20 to 80 % of the 3.0 V span. Stages 5 to 7 never reach the rails within
the 187 ps half period, and the duty error grows into a DC offset that stops
the chain.

Tried without success: an eighth stage at the same fanout, stages 40 % larger,
AC coupling at stage 5 or 7, and no keeper. Seven stages at fanout 1.35 (6 to
36 fingers, P/N = 3) with AC coupling at stages 1, 4 and 7 still stalled in
the lo_path bench: stages 1 and 2 see about 0.55 V at 2.68 GHz and work as
small-signal amplifiers with a gain near 2, while their DC gain is above 10,
so the offset between stage 1's output and stage 2's threshold drove stage 3
to a rail. Coupling stage 2 as well let the front toggle, but with the
limiter load at 290 ohm the back stages then missed cycles, and with P/N = 3
the chain needed more than 30 ns to settle.

A cut with AC coupling and self-bias at stages 1, 2, 4 and 7, P/N = 2 and
a limiter load of 440 ohm in place of 290 ohm toggled at every corner and
crossing, but the larger swing put the limiter followers at 1.84 V collector
to emitter at tt and 2.08 V at ff, 3.6 V, -40 C (lo_amp_loop), so it was
withdrawn. The follower spans the whole limiter swing in its VCE, and the
swing grows by 40 % from ss, 3.0 V, 90 C to ff, 3.6 V, -40 C, so about
0.7 V at tt is the most it takes. An sg13_hv cascode without followers left
only 0.48 V at the chain input at 2.68 GHz.

Fix: eight stages (6, 6, 8, 11, 15, 20, 27 and 36 fingers), AC coupling and
self-bias at stages 1, 2, 3, 5 and 8, P/N = 2 in every stage (less input
capacitance for the same pull-down), and the limiter back at 290 ohm. The
three small-signal stages at the front give the gain that the larger swing
gave. Eight stages do not invert, so each chain takes the limiter output of
its own phase. With 5.5 kohm of self-bias at stages 1 to 3, lo_path at
2.68 GHz gave 83 to 118 ps gate edges and 0.25 to 0.41 V of overlap margin
over tt, slow_cold, fast_hot, ss 3.0 V 90 C, ff 3.0 V 90 C, ff 3.6 V -40 C,
sf, fs and tt with bcs and wcs passives, and the chain took 38.4 mA at
1.98 GHz at tt (schematic). With the 8 kohm kept (see the operating point
below), lo_path gives 106.7, 110.2, 110.4 and 119.5 ps and 0.33, 0.25, 0.41
and 0.32 V at tt, slow_cold, fast_hot and ss 3.0 V 90 C, and 0.30 to 0.34 V
over 8 mismatch samples at tt. A self-bias time constant
of about 10 ns at the last two coupled stages in place of 4 ns and 3 ns
settled later and gave 140 ps in the seven-stage cut, so the short ones were
kept then. A later entry slows the self-bias of stages 5 and 8 for the gate
stress at slow_cold.

Operating point with the eight-stage chain at slow_cold
-------------------------------------------------------

With 5.5 kohm of self-bias at stages 1 to 3 the whole mixer's operating point
failed at slow_cold (dynamic and true gmin stepping, then the transient
operating point), while the seven-stage chain converged at once. At 8 kohm
and at 11 kohm it converges by dynamic gmin stepping in about 3 s. The chain
keeps 8 kohm, which settles within the lo_path record at ss, 3.0 V, 90 C. The
cause inside Newton was not isolated, so the margin is unknown.

Operating point of lo_path at slow_cold
---------------------------------------

After the chain's rails were widened, the wire loads added and the
follower-cascode reference changed, lo_path found no operating point at
slow_cold in the CI run (dynamic and true gmin stepping, source stepping and
the transient operating point failed), while tt and fast_hot converged. Node
sets taken from operating-point dumps at the three corners made lo_path
converge and then lo_gap fail, at random, and true gmin stepping reported
the node of the turn-on replica as singular: that node is fed only by a
current source into an NMOS diode, which is off early in the stepping. Fix:
``.options rshunt=1e12`` in the LO path setup, a 1 Tohm shunt on every node.
lo_path and lo_gap then converged at slow_cold with and without node sets,
and their figures agreed with the converged runs without the shunt within
the last printed digit.

LO amplifier input match with R1 = 50 ohm
-----------------------------------------

With R1 = 50 ohm and R2 = 200 ohm the input impedance was 62 to 69 ohm and
the gain 3.0. The loop gain is about 5.5 at 1 GHz, so about 12 ohm remain at
the base. Fixed with R1 = 40 ohm and R2 = 220 ohm, which give 48 to 58 ohm
and a gain of 3.7 to 4.0 from 0.68 to 2.68 GHz at every corner.

With self-heating on, the crossing run at ss, 3.0 V, 90 C gave 61 to 63 ohm
and ff, 3.6 V, -40 C gave 45 to 46 ohm, so the slow end sat outside 50 ohm
within 20 %. R1 is now 36 ohm: lo_amp_loop gives 41.7 to
58.7 ohm over those two crossings and tt, with a gain of 3.7 to 4.5.

LO amplifier loop phase margin
------------------------------

Without a lead capacitor across R2 the loop had 22 degrees of phase margin.
A 100 fF MIM across R2 gives 53 to 58 degrees.

Limiter follower near breakdown at ff, 3.6 V, -40 C
---------------------------------------------------

The limiter followers reached 1.63 V collector to emitter at the crossing
corner ff, 3.6 V, -40 C. A 2 pF MIM across each follower's collector resistor
holds the collector during the edges, and the largest VCE is now 1.40 to
1.51 V.

Quad gate stress after an idle LO
---------------------------------

With a coupling capacitor of ten times the gate capacitance, the first LO
edge after an idle period lifts a quad gate to about VT + 3.07 V above its
channel (design review DR-10). The coupling capacitor is now 0.9 pF against
0.24 pF (off) to 0.66 pF (on) of gate capacitance, a ratio near 0.58, and the
switch keeps W = 300 um. A run that starts with the chain latched measured at
most 3.00 V at slow_cold (2.80 V at tt, 2.58 V at fast_hot). The steady-state
gate swing at +6 dBm gives at most 2.40 V.

Quad on-resistance at fast_hot
------------------------------

The on-resistance is 7.95 ohm at tt but 10.2 ohm at fast_hot at 1.98 GHz and
11.6 ohm at 2.68 GHz, because of the lower mobility at 90 C and a compressed
gate swing at ff. The 10 ohm budget is stated at typical, so no change was
made. The gain rows carry the effect.

Overlap margin above the design value
-------------------------------------

The gate crossing sits 0.30 to 0.49 V above turn-on instead of 0.3 V, because
the gate capacitance is larger when the switch is on and the LO duty is above
50 %. The overlap stays positive at every corner. No change.

LO amplifier and chain currents
-------------------------------

The LO amplifier takes 8.5 mA at 0 dBm and 10 mA at +6 dBm against an 8 mA
budget. The rebuilt chain takes 38.4 mA at 1.98 GHz at tt in lo_path, within
its 42 mA budget, and 41.9 mA at ff, 3.6 V, -40 C. mixer_2g7 at tt draws
280.5 mW with the LO at 2.68 GHz. The supply power row (mixer_2g0) has not
been rerun with the eight-stage chain; the seven-stage cut gave 250.2 mW.

Operating point of the whole mixer
----------------------------------

The first whole-mixer benches stopped before the transient: gmin stepping,
source stepping and the transient operating point all failed, and the
self-heating nodes of the npn13G2 devices in the TIA went to NaN. The bias
block and the TIA each converged alone, but not together. A supply ramp from
zero instead of an operating point took 8 CPU minutes for 3 us, far beyond
the 4 minutes a whole-mixer run may take.

Cause: the bias loops (reference, replica servo, rail regulator) and the TIA
feedback gave Newton a poor start, and the self-heating thermal nodes of the
low-current bias devices have no useful conductance there. Fix: the bias
block's low-power npn13G2 devices have their thermal resistance scaled down
by 1e6 (selft=1e-6), the TIA keeps self-heating on, the TIA benches start
from node sets near the solution, and the whole mixer converges by dynamic
gmin stepping at tt and slow_cold. The LO amplifier and the limiter still run
with self-heating off from the first attempt (pending row self_heating).

Still open: at fast_hot the whole-mixer operating point, and the operating
points of the TIA and bias loop benches, do not converge, so every row run
by mixer_0g7, mixer_2g0, mixer_2g7, lo_drive and tia_loop has no figure at
fast_hot. The block benches tia_twotone and startup do converge there.

Whole-mixer run time
--------------------

A 150 ns record took 5.6 CPU minutes at tt. A maximum step of 8 ps or 16 ps
was slower, not faster, because the truncation error sets a step near 4 ps
anyway. The run is now 100 ns with the last 50 ns recorded (one IF period and
whole periods of every tone), which gives the same gain within 0.001 dB in
about 3.8 CPU minutes at tt.

Overlap margin at slow_cold and 2.68 GHz
----------------------------------------

The whole mixer at slow_cold with the LO at 2.68 GHz and 0 dBm showed gate
crossings from 1.56 to 3.0 V, the lowest 0.58 V below turn-on, while the
block bench of the LO path alone gave 0.30 V, and mixer_2g7 at tt printed
-0.13 V. The conversion gain there is still 8.3 dB.

Cause: the first chain did not keep its duty at 2.68 GHz. The lo_path bench
with the first cut's LO amplifier, limiter and chain gives -0.07 V at tt and
2.68 GHz, with the duty of one chain output at 84 %, so the block bench
reproduces the whole-mixer figure once it runs that chain at that frequency.
Fix: the rebuilt chain (see the chain stall above). mixer_2g7 now prints
+0.32 V at tt, as lo_path does, and +0.22 V at slow_cold (was -0.58 V), and
lo_path holds 0.25 V or more at every corner and crossing and 0.30 V over 8
mismatch samples (schematic). The row mixer_overlap_2g7 holds mixer_2g7 to
it.

npn13G2 collector-emitter voltage at slow_cold
----------------------------------------------

lo_drive at slow_cold (3.0 V, -40 C) printed 2.08 V as the largest
collector-emitter voltage of any npn13G2, against 1.6 V, while tt gave
1.51 V. The run starts with the chain latched and the RF at its largest
input, so the maximum may come from the start or from the signal. The device
is not found yet. The row npn_breakdown is unmet and listed.

npn13G2 with selft=0 beside self-heated devices
-----------------------------------------------

In a block run an npn13G2 with selft=0 loaded after a self-heated one took
over that device's temperature: next to a neighbour at +20 K it carried 47 %
more current than alone. A small nonzero value (selft=1e-6, the thermal
resistance scaled by a millionth) avoids it, and the bias block uses that.
Fixed in the LO amplifier and limiter too: every device there that
dissipates 0.5 mW or more keeps its self-heating, and the two small reference
diodes take selft=1e-6. mixer_2g7 and every lo_path and lo_amp_loop run since
converged with it.

LO amplifier saturates from 0 dBm
---------------------------------

lo_amp_loop runs the LO amplifier into the limiter at 0.68 and 2.68 GHz and
-3, 0 and +6 dBm. The smallest VCE of the gain device Q1 is 0.32 to 0.34 V at
-3 dBm, 0.14 to 0.15 V at 0 dBm and 0.09 V at +6 dBm at tt, and 0.076 to
0.097 V at +6 dBm over the corners and crossings, with the base-collector
junction forward by up to 0.92 V. The limiter base stays within 0.37 V peak.

Cause: the matched input delivers 12.6 mA peak at +6 dBm, twice the 6.4 mA
standing current of Q1. On one half Q1 cuts off and the base swings down by
up to 0.7 V, which shifts the DC levels of the coupling capacitors; on the
other half the loop asks for more swing at LOA than the cascode has above
Q1, the cascode enters triode and the surplus input current flows into the
base. Tried without success in block runs at tt and 2.68 GHz: a follower
clamp of 400 um on the collector of Q1 with its gate held at 0.69 of the
cascode gate (it carried 16 mA and left 0.18 V), a cascode of 320 um, and
anti-parallel diode-connected npn13G2 (Nx = 4) across R2 with the load at
150 ohm to centre LOA (0.23 V). Fix still open. The candidates are a standing
current above the input peak (about 13 mA, beyond the 8 mA budget) or a
complementary input stage that stays in its loop on both halves, either of
which changes the plan.

Three more attempts were made once the plan allowed a steered current, each
in lo_amp_loop at tt. The stage that was kept follows them.

1. An emitter-coupled npn13G2 pair (8 mA tail, RL = 150 ohm under an
   sg13_hv cascode, R1 = 30 ohm, R2 = 120 ohm) gave 65 to 67 ohm and a gain
   of 1.3, an LO-port S11 of -6.1 dB at +6 dBm, LOA only 0.47 to 0.56 V pp
   and a base-collector junction forward by 0.68 V. Once the pair is
   steered its base is at high impedance, and the input current flows
   through R2 into LOA, which has 150 ohm behind it rather than a stiff
   1 V square, so the port sees about R1 + R2 + RL and the base swings
   0.5 V. The pair's transconductance, a quarter of a common-emitter
   stage's at the same current, gave a loop gain near 1.5.
2. MOS followers at the base (a 400 um sg13_hv PMOS for the upward clamp)
   and a PMOS current source with 500 ohm at LOA left a forward
   base-collector junction of 0.56 V at +6 dBm and LOA at 0.4 to 0.7 V pp.
   The hv PMOS follower gave only 4 mA at 0.5 V of overdrive, R2 loaded LOA
   while the base was held, and with LOA at high impedance its DC level
   moved 24 V per volt of offset between the bases.
3. Class-AB sg13_hv followers between FBK and R2 lifted LOA to 1.2 to
   1.6 V pp at 0.68 GHz, but their gate capacitance loaded LOA, the loop's
   unity-gain frequency fell to 2.3 GHz, the input rose to 61 to 84 ohm and
   S11 reached -5.5 dB at +6 dBm and 2.68 GHz. The PMOS follower's gate also
   had to sit near 0.2 V at 3.0 V and -40 C.

Fix: the pair is kept with split tails (4.3 mA each) joined by 40 pF, so it
steers the whole 8.6 mA at the LO and has a DC gain near one, and QB's
current is mirrored into LOA by an hv PMOS mirror. Clamps at the base (an
sg13_hv NMOS follower from VDD for the low side, an AC-coupled npn13G2 for
the high side) take the input current beyond what the tail can steer, so
the port stays matched and the pair never saturates. R2 is four units of
R1 (38 ohm) in series, exactly four times. lo_amp_loop gives the pair at
least 0.48 V of VCE and at most 0.33 V of forward VBC over -3 to +6 dBm at
0.68 and 2.68 GHz at every CI corner and the three crossings, and an S11 of
-13.9 dB or better. The clamps' idle current lowers the small-signal input
by a few ohms, so the match is not set by R1 and the loop gain alone.

Gate edges at 0.68 GHz at ss, 3.0 V, 90 C
-----------------------------------------

lo_path at ss, 3.0 V, 90 C gives 119 ps at 2.68 GHz but 154 ps at 1.98 GHz and
166 ps at 0.68 GHz. The rising edge of each chain output reaches about 2 V
quickly and then creeps to the rail over about 400 ps, because the PMOS at
P/N = 2 is weak there, and at a low LO frequency the whole creep falls inside
the 10 to 90 % window. The crossing of the two phases is not affected (0.43 V
of margin at 0.68 GHz). The edge limit of 140 ps is stated at 2.68 GHz, so no
change was made.

NMOS tail and the chain span target
-----------------------------------

The TIA tail is an sg13_hv NMOS (W = 4000 um, L = 1 um). An npn13G2 tail left
up to 0.97 mA per switch over mismatch, because the kit gives each npn13G2
instance 10 % area mismatch whatever its NX. A trial with a chain span target
of 2.96 V kept the rail regulator in regulation at a 3.0 V supply, but it was
not taken: the span stays near 3.05 V at typical for the chain's speed, the
regulator drops out at 3.0 V by design, and bias_loop judges it at 3.05, 3.1
and 3.2 V at slow_cold instead.

Operating point at fast_hot
---------------------------

Every bench with the TIA and the bias block failed its operating point at
fast_hot, although the circuit has one normal operating point there. Two
causes worked together. The follower-cascode base VFCASC was a node of about
20 kohm loaded by about 9 uA of base current, and Newton found no path to the
self-heated npn13G2 thermal nodes. Fix: the cascode base VCASC and the
follower-cascode base VFCASC are driven by two-stage buffers with PMOS
outputs, and every TIA bench and the whole-mixer setup start from node sets
near the typical solution that include the thermal nodes. The same node sets
converge at all three corners.

TIA overload at the maximum input
---------------------------------

At two tones of -15 dBm the first cut clipped at +-0.8 V differential, its
followers were cut off 14 % of the time at tt and up to 32 % at slow_cold, a
saturated cascode dragged VCASC from 2.08 V to 1.56 V through its forward
base-collector junction, and the other cascode reached 2.08 V of VCE. Cause:
4 mA follower sinks against a peak demand of 4 mA (Rf near 200 ohm), a
VCASC line fed by a 0.16 mA source, and no clamp. Fix: Rf near 150 ohm, sinks
of 7.5 mA from the VCM reference, a buffered VCASC, a rail-to-rail VFCASC, NMOS
diodes across the collectors and diode pairs across the followers.

PMOS collector clamp
--------------------

The first collector clamp, two sg13_hv PMOS diodes in their own wells, began
to conduct at the maximum input and cut the TIA OIP3 there from +29.3 dBm to
+15.7 dBm at tt. NMOS diodes with their body at VSS have a threshold near
1 V at the collector level. With L = 1 um their leakage no longer shows in the
intercept, while they still hold every cascode below 1.6 V at the overload.

Start-up held off by a sink line
--------------------------------

A DC sweep of the supply from 0 V at ff, 3.6 V and 27 C ended with the
reference core off (PG at 3.29 V, VCM at 0.18 V, VSSL and VBLEED at VDD).
The start-up device was released by VSINK, which sat at 0.73 V while the core
was off. Fix: the release device is driven by a small PMOS mirror of the core
itself (PG) into a diode, so it sees current only when the core runs. A DC
sweep from 0 V at ff, 3.6 V and -40 C now ends in the normal state (PG at
2.63 V, VCM at 1.21 V). At 27 C the sweep stops converging near 0.1 V, so
there the start-up rests on the ramp transients of the startup bench, which
settle in 0.40 us.

Bias loops at 3.2 V and slow_cold
---------------------------------

The bias_loop bench once found no operating point at slow_cold with a 3.2 V
supply, from either node set, with more gmin and source steps, or from the
transient operating point. With the current cells, where the quad is
simulated from its extracted netlist, the same bench and node sets converge
there and give a smallest margin of 58.1 deg (`signoff sim
signoff/ilomix.toml bias_loop --corner slow_cold --at vdd=3.2`). The row is
judged at slow_cold only. At tt with a 3.1 V supply, which no row uses, the
slow_cold node sets still fail and the transient operating point ran for more
than three minutes before it was stopped. Fix still open for that case: node
sets chosen by corner as well as by supply.

Overload at ff, 3.6 V and -40 C
-------------------------------

At the crossing of ff, 3.6 V and -40 C (`signoff sim signoff/ilomix.toml
tia_overload --corner fast_hot --at temp=-40`), two tones of -5 dBm gave a
largest npn13G2 VCE of 1.615 V, above the 1.6 V limit, while the CI corners
gave at most 1.55 V. Printing the largest VCE of each device traced it to
the output followers (XQ4P1 to XQ4N2). Their cascodes had at most 1.42 V,
the pair cascodes 1.49 V and the clamp diodes 0.81 V each.

Cause: the follower-cascode base was VCM plus two VBE plus 0.1 V, times 1.05,
so the follower's collector sat about 1.1 VBE above VCM. At -40 C that is
0.99 V of follower VCE at rest against 0.82 V at ff, 3.6 V, 90 C. When the
overload cuts the follower off, the sink pulls the output about 0.55 V below
VCM, where the feedback resistor and the load hold it, and the two clamp
diodes, 1.6 V at -40 C, carry only 0.15 mA. Three clamp diodes in parallel
in place of one lowered the figure by only 15 mV, and lowering the whole
reference by 55 mV left 1.57 V at -40 C and put the cascode at 1.56 V at
90 C.

Fix: the reference is VCM plus a VBE multiplier of 1.4 VBE (XQF1 with 30 and
75 kohm of rhigh) plus 0.52 V, so it falls less with temperature and moves
the follower's collector down by about 0.1 V at -40 C and little at 90 C.
tia_overload now gives 1.538 V at ff, 3.6 V, -40 C and 1.549, 1.530 and
1.523 V at tt, slow_cold and fast_hot. At 3.0 V and -40 C the base now sits
0.05 V below VDD in place of at the rail, and the smallest TIA VCE at the
maximum input at slow_cold fell from 0.45 to 0.42 V.

Two-tone operating point at ff, 3.6 V and -40 C
-----------------------------------------------

At the same crossing tia_twotone found no operating point (gmin and source
stepping and the transient operating point failed, with a thermal node going
to NaN), while tia_overload, which has the same circuit and node sets but the
usual tolerances, converged through the transient operating point. A plain
operating point with reltol 1e-6 alone failed as well, and the same with node
sets taken from the operating point at that crossing converged at once.

Cause: the node sets held the typical values, which at 3.6 V are 0.3 V off
on every node that follows VDD and leave the thermal nodes of the follower
cascodes 2.3 K short. Fix: above a 3.45 V supply the TIA node sets take the
values of ff, 3.6 V, -40 C, which converge at ff, 3.6 V, 90 C too. tia_twotone
now gives +36.6 dBm and a 0.41 dB level spread at that crossing.

Operating point at ss, 3.0 V, 90 C
----------------------------------

tia_overload and tia_loop found no operating point at ss, 3.0 V, 90 C
(`signoff sim signoff/ilomix.toml tia_overload --corner slow_cold --at
temp=90`), while tia_twotone converged there. Node sets taken from the
operating point at that crossing converged at once, and so did the slow_cold
values, which also converge at ff, 3.0 V, 90 C and at slow_cold itself. Fix:
below a 3.25 V supply the TIA node sets take the slow_cold values, as the bias
node sets already did. tia_overload then gives 1.547 V and tia_loop 92.1 deg
there.

bias_loop at ff, 90 C and 3.05 V, a case that no row asks for, found no
operating point from the slow_cold values of its node sets, while it converged
at 3.0, 3.1 and 3.2 V. Fix: ``.options rshunt=1e12`` in bias_loop, as in the
LO path (see "Operating point of lo_path at slow_cold"). It then gives
58.4 deg there, and the smallest margins at tt, slow_cold and fast_hot and at
slow_cold with 3.05, 3.1 and 3.2 V stay 58.36, 58.13, 58.31, 58.12, 58.10
and 58.08 deg.

tia_twotone at tt, 3.3 V, -40 C, which no row asks for and which had not run
before, found no operating point from the typical node sets with its
tightened tolerances. An expression with ``temper`` inside a ``.nodeset``
stops ngspice, so the sets cannot be chosen by temperature. Fix: between 3.25
and 3.45 V the TIA node sets take the values of tt, 3.3 V, -40 C, which
converge at 27 C and 90 C as well.

Follower current and the intercept at the maximum input
-------------------------------------------------------

With 6 mA sinks the TIA OIP3 at the maximum input was 1.3 dB below the
small-signal figure at tt. The follower current swung between 3.9 and 8.5 mA,
and the follower's VBE modulation set the IM3 products. Sinks of 9 mA gave
+32.4 dBm. The sinks are now 7.5 mA, which puts the TIA at about 31 mA against
its budget of 26 mA. The collector loads were then doubled to about 1.3 kohm,
so they carry an eighth of the collector current and the open-loop gain at
20 MHz rises, which brought the two intercept levels at tt from 1.0 dB to
0.7 dB apart.

Intercept spread at slow_cold
-----------------------------

The tia_oip3_level_spread row compares the TIA OIP3 at two tones of -23 and of
-17 dBm. It read 1.40 dB at slow_cold and 0.71 dB at tt. Three attempts on
the circuit and the diagnostic runs between them follow, all with `signoff sim
signoff/ilomix.toml tia_twotone` on the schematic of the TIA and bias block.

Attempt 1 raised the follower sinks from 6 to 7.5 mA and doubled the
collector loads. It is described under "Follower current and the intercept at
the maximum input" and left the spread at 1.40 dB at slow_cold.

Attempt 2 drove each follower sink gate from the opposite output through
0.6 pF, with a 78 kohm rhigh bias from VSINK, so a sink draws more while its
own output falls. At slow_cold the smallest follower current rose from 1.3 to
3.6 mA and the OIP3 from +30.8 to +32.4 dBm, but the spread only fell to
1.19 dB, and at tt it rose to 1.44 dB. tia_overload then gave 1.62 V of VCE at
tt and 1.71 V at slow_cold, against 1.6 V, because the sink that pulls harder
drives the output further at the overload. Not taken.

Removing the diode pairs across the followers left the spread at tt at
1.43 dB, and removing the NMOS collector clamp raised it to 1.81 dB, so
neither clamp causes it. With reltol 1e-6, abstol 1e-14 and vntol 1e-8 the
lower-level IM3 at tt moved from -121.8 to -119.6 dBm while the higher-level
one stayed at -100.9 dBm, and the spread fell to 0.37 dB. The cause was
mostly numerical: at reltol 1e-4 the lower-level product sits on a
simulator error near -120 dBm. Fix: tia_twotone sets those tolerances. On the
circuit of attempt 1 it then gives 0.49 dB at tt and 1.03 dB at slow_cold,
where the lower-level product is at -110 dBm, well above that error.

Attempt 3 lowered Rf from about 150 to about 140 ohm (L from 4.3 to 4 um) and
raised Cf to keep the feedback pole, which lowers the output swing at the
maximum input by 0.6 dB. At slow_cold the spread is
then 0.89 dB, the OIP3 +31.0 dBm and the smallest follower current 1.47 mA,
and tia_overload gives at most 1.53 V of VCE there. The margin to the 1 dB
row is small at cold, where the follower current still swings deeply at the
higher level. A follower stage that modulates less without raising the
overload swing is still open.

Bleeders out of saturation at slow_cold
---------------------------------------

At slow_cold the OIP3 at the maximum input was 2 dB below the small-signal
figure, and 4.7 dB better at the same corner with a 3.3 V supply. The
bleeder PMOS kept only 0.45 V of VSD on the collector peaks and left
saturation. Doubling their width (2400 um) lowered their overdrive and raised
the figure at the maximum input from +26.7 dBm to +29.4 dBm.

Follower VCE at the absolute maximum input
------------------------------------------

With the followers cut off at two tones of -5 dBm, the output fell to 0.8 V
while the follower collector stayed at the cascode emitter, which gave 1.55 to
1.60 V of VCE at tt. A 600 ohm bypass from the cascode emitter to the output
held it, but took so much of the sink current that the follower cut off at
the maximum input at slow_cold. Fix: a 5 kohm keep-alive resistor and two
npn13G2 diodes (NX = 10) across each follower, and a VFCASC that falls with
temperature (two VBE over VCM with a gain of 1.05). The largest VCE at the
overload is now near 1.5 V, above the design budget of 1.4 V but below the
1.6 V limit.

Device currents lost after reset
--------------------------------

A bench that ran a second transient after ``reset`` printed a follower
current of 4.08 mA at slow_cold, where the waveform showed 1.37 mA. The
``reset`` command clears the save list, so the device current was no longer
a vector and vecmin returned its last value. Fix: tia_twotone saves its
device currents again after ``reset``, and fails if a current vector is
shorter than the record.

Quad via arrays at the minimum pitch
------------------------------------

The first drawing of the quad had 5,296 DRC errors of rule V2.b1. Each
switch segment ties its collectors to the RF and summing rails through a
Via2 array of more than three rows and columns, and the kit needs 0.29 um
between vias in such an array in one direction, not the 0.22 um of a short
row. Fixed in the layout script, which widens the row pitch of every array
larger than 3 x 3 to 0.29 um. The next run had no DRC error.

Chain VSS pin off the tap metal
-------------------------------

The first drawing of the eight-stage chain had one DRC error of rule Pin.e
(Metal1 must enclose its pin box). The ptap1 on the axis centres its
contacts, so its Metal1 starts 0.105 um inside the tap at the new chain
length, and the VSS pin box, drawn 0.1 um inside, stuck out by 5 nm. Fixed in
the layout script, which draws the box 0.3 um inside the tap. The next
``signoff run signoff/lo_chain.toml`` had no DRC error.

Chain gate below the rail at slow_cold
--------------------------------------

lo_drive at slow_cold gave 3.46 V as the largest gate voltage of any
sg13_hv device, against the 3.3 V limit (3.26 V at tt, 3.21 V at fast_hot).
Rerunning each LO power alone with every gate voltage above 3.3 V printed
showed 3.46 V from the stage-8 PMOS of the LOP chain at +6 dBm, where its
AC-coupled input P8I swings about 0.46 V below VSSL, and 3.36 V and 3.33 V
from the inputs of stages 8 and 5 of the LON chain.

A trace run of the whole mixer at slow_cold (+6 dBm LO, -9 dBm RF) recorded
P7, P8I and LOP. In steady state P8I stays 0.16 V above VSSL and 0.20 V
below VDD. The 3.46 V comes once, 1.4 ns after the LO starts: the chain's
first pulse out of its idle state lasts 1.1 ns, over four half periods, and
during it the 1 kohm self-bias pulls P8I from 2.58 V down to 2.04 V towards
LOP, which sits low. The next falling edge of P7 then carries P8I 2.6 V
lower, to 0.48 V below VSSL.

Cause: the self-bias time constant of the last coupled stage (1 kohm with
2.4 pF and the gate, near 3 ns) is short against a long first pulse, so the
coupled input sags before the edge that follows it. A smaller coupling
capacitor alone would make it worse, because it shortens the time constant
as much as it cuts the swing. Fix: 3 kohm at stage 8 and 8 kohm at stage 5
(time constants near 8 and 10 ns), with the capacitors kept. lo_path runs
of the LO path with the schematic chain at slow_cold and +6 dBm then gave at
most 3.13 V at a coupled input and 3.16 V at any chain gate, at 1.98 and
0.68 GHz, and the gate edge at ss, 3.0 V, 90 C stayed at 116 ps (0.35 V
overlap margin). Changing the self-bias resistors made the LO path's
operating point fail at slow_cold from no node sets, and it converged from
node sets taken from an operating point of the old chain, so the operating
point of the chain is fragile (see the entry on the operating point above).
The drawn chain converges in lo_path and lo_drive at the CI corners. On the
extracted chain lo_drive then gave 3.22 V at tt, 3.13 V at slow_cold and
3.22 V at fast_hot as the largest gate voltage of any sg13_hv device. The
next entry shows that the same coupled inputs are overstressed when the LO
stops.

Chain gate stress when the LO stops
-----------------------------------

A reading of the eight-stage chain, case by case, found that the last
coupled stage is overstressed when the LO stops. The front stages drift back
to their thresholds over 6 to 12 ns, the DC-coupled stages 4, 6 and 7 turn
that slow drift into single full edges a few ns apart, and between two of
them the self-bias pulls the coupled input of stage 8 to its threshold. The
next full edge then carries it a whole coupled span past a rail. A copy of
the LO path with the LO off for 20 ns gave 3.56 V at slow_cold. A run of the
LO path with the schematic chain (LO at 0 dBm and 1.98 GHz, off from 24 to 64
periods) gave 3.53 V on the stage-8 inputs P8I and N8I at slow_cold. The new
bench lo_gap (LO at +6 dBm, paused for 40 periods) and the row
lo_gap_gate_stress hold the case at every corner. On the kept chain lo_gap
gives 4.11 V at tt, 3.75 V at slow_cold and 3.91 V at fast_hot.

Cause: a coupled input behind DC gain can settle at its threshold while its
driver rests at a rail. The bound is the threshold plus or minus the whole
coupled swing, about 4.3 V at 3.0 V with a coupling ratio near 0.88, whatever
the self-bias time constant. A ratio of 0.55 or less would bound it within
3.3 V, at the cost of the stage's drive.

Attempts, each with the same LO pause:

1. Stages 5 and 8 self-biased slowly (8 and 3 kohm, the entry above). This
   only slows the sag: 3.53 V at slow_cold.
2. Every stage AC-coupled and self-biased (0.8 to 2.4 pF, 8 kohm, 3 kohm at
   stage 8), so that no DC gain sits between two couplings: 3.65 V at tt and
   fast_hot, and the LO path found no operating point at ss, 3.0 V, 90 C.
3. Only the three small-signal stages at the front AC-coupled, stages 4 to 8
   DC-coupled, so every node behind the front is an inverter output within
   the rails: 3.16 V at slow_cold with the schematic chain, but lo_gap with
   the drawn chain gave 3.36 V at tt and 3.40 V at fast_hot. Behind the front
   the stages then rest at a rail without LO, so the chain's current falls
   from 36 mA to 10 to 20 mA when the LO stops, faster than the shunt loop of
   the rail regulator follows. VSSL sagged from 0.49 V to 0.29 V at fast_hot
   for about 20 ns, and the span grew to 3.29 V. A Miller capacitor of
   15 pF in place of 5.4 pF on the regulator gave 3.35 and 3.37 V. With the
   span lowered from 3.05 V to 2.9 V lo_gap gave 3.25, 3.13 and 3.26 V at tt,
   slow_cold and fast_hot, but at ss, 3.0 V, 90 C the five DC-coupled stages
   then ran at 57.6 % duty with 130.8 ps edges, and four mismatch samples
   there stalled the chain (8 to 15 mA of chain current, edges up to 2 ns,
   overlap margin down to -1.28 V). On the 3.05 V span, with schematic
   chains, three of four samples there gave 46 to 56 % duty and the fourth
   found no operating point, while the chain of attempt 1 gave 117 to 119 ps
   and 54 to 55 % in four samples. Coupling stage 4 as well, so that four
   stages are DC-coupled behind the front, gave 3.23 to 3.24 V in lo_gap on
   the 2.9 V span, but two of four samples at ss, 3.0 V, 90 C still stalled
   or slowed (277 ps and 1.9 ns edges).

The chain of attempt 1 was kept for a while, on the 3.05 V span, because a
chain that stops at ss, 3.0 V, 90 C on ordinary mismatch fails at a corner
of the specified range, while the gate stress of that chain came only when
the LO stopped.

Fix, after the plan changed: behind the AC-coupled front, stages 4, 6 and 8
are DC-coupled and stages 5 and 7 are coupled at a ratio of 0.35 and
self-biased, so a coupled input that settles at its threshold can be carried
only 0.35 of the span from there. The two coupled stages set the duty again,
because a DC-coupled stage at ss and 90 C stretches a duty error by about two
and a few mV of mismatch moved the duty of a wholly DC-coupled back by 10 %.
Stages 7 and 8 are wider (40 and 54 fingers) to drive the quad. The rail
regulator became push-pull (the entry on the rail span below). lo_gap then
gave 3.15 V as the largest gate voltage at tt and 90 C with the 20 ns pause.

TIA headroom in the whole mixer
-------------------------------

lo_drive printed the smallest VCE of any TIA npn13G2 over the record at the
maximum input as 0.27 V at tt, 0.23 V at slow_cold and 0.26 V at fast_hot,
against the 0.3 V that the design review asks for, while tia_twotone at the
same input gave 0.45 to 0.47 V. A trace run of the whole mixer (RF -9 dBm,
LO +6 dBm at tt and slow_cold, -3 dBm at tt) printed the smallest VCE of
each TIA device over the window: the pair 0.77 to 0.85 V, the cascodes 0.53 V,
the followers 0.53 to 0.60 V, the follower cascodes 0.87 to 1.10 V, and 0.23 to
0.33 V across the diode-connected npn13G2 pairs that clamp each follower.

Cause: the probe generator counted the diode-connected clamp devices. With
base and collector joined they cannot saturate; 0.27 V across one of them
only says that the clamp is off, as it should be below the absolute maximum
input. Fix: the headroom probes skip a device whose base and collector are
one net (benches/probes.py, with a test), and such devices still count for
breakdown.

CI time with the eight-stage chain
----------------------------------

The whole-mixer runs with the eight-stage chain, the new TIA and the
extracted quad and chain take about 7 to 9 CPU minutes for 100 ns, against
3.8 minutes for the first cut, with about 39,000 time points in place of
25,000. lo_drive runs three of them in series and mixer_2g0 two, and .ci/run
took 36 and 37 minutes of wall time in two runs on 8 cores against the 30
minutes CI aims at. The runs of the second of them added up to 15,089 CPU
seconds (1,886 s on 8 cores), and lo_drive at slow_cold alone took 1,821 s,
starting 303 s after the first runs.

Fix: each whole-mixer run lasts 75 ns and records its last 50 ns, one IF
period. The records of that CI run gave the same figures from 25 to 75 ns
as from 50 to 100 ns within 0.005 dB of conversion gain, 0.008 dB of gain
spread over LO power, 0.006 dB of S11, 0.7 ps of gate edge, 0.005 V of
overlap margin and 0.5 mW of supply power, at every corner and frequency. The overlap mismatch row runs on lo_path_2g68 (the
2.68 GHz run of lo_path), which the speed-corner rows use too. lo_drive is
the first bench of the configuration.

The next clean-clone run took 1920 s, still above 30 minutes. sign-off does
not start the benches in the order of the configuration: lo_drive at
slow_cold started 306 s in, after the first mixer runs, and took 1447 s,
and lo_gap (three runs of 150 to 180 s), which came last, ended the run. A
bench tia_max of one run for the switch-current and headroom mismatch rows
had added eight samples, because the locked row tia_oip3_mismatch runs the
eight samples of tia_twotone anyway, so those rows are back on tia_twotone.
The clean-clone run after that took 1735 s.

Model IM3 at the solver's floor
-------------------------------

The first model runs took their steps from the solver at up to 5 ps and
judged each IM3 product against a one-tone run. The products then rose by
only 3 dB for 6 dB of input, and a card with every curvature set to zero gave
the same -126 dBm in the IM3 bins. The one-tone run showed nothing, because
the error came from steps that followed the two-tone envelope.

Fix: the model runs hold a fixed 1 ps step, which leaves a linear card's IM3
bins below -140 dBm at the maximum input, and every product is now judged
against the same two tones through the linear card. A product that does not
clear that floor by 10 dB gives no figure.

Model intercept without the TIA's input
---------------------------------------

The first fitted model gave an IIP3 of +33.9 dBm at tt, 6 dB above what the
TIA's own bench implies. The TIA polynomial came from the output against the
input current, and the input current's own IM3 was taken off as the source's.
It was the TIA's: the summing node's voltage holds an IM3 product 16 times
the current's, and through the source and switch resistance that sets the
current's distortion.

Fix: the model's amplifier branch bends as sum_res*i + sum_res3*i^3, with
sum_res3 fitted from the summing-node voltage of the same two-tone run. The
model's IIP3 at tt came to +27.8 dBm.

Model branch past its range
---------------------------

At slow_cold the model run at -9 dBm a tone stopped with 'timestep too
small'. The bent branch was written as a conductance with its cubic term
inverted to first order, whose slope turns negative at large currents.

Fix: the branch current is a node of the model, and the branch voltage is
written exactly as sum_res*i + sum_res3*i^3, which is monotonic for the
positive sum_res3 that every corner fits.

LO path at ss, 3.0 V, 90 C with the steered-pair LO amplifier
-------------------------------------------------------------

With the steered pair, its mirror load and base clamps, lo_path_2g68 at ss,
3.0 V, 90 C gave a 181 ps gate edge, -0.70 V of overlap margin and 14 % duty,
against 117 ps, 0.35 V and 55 % with the common-emitter stage. At -3 dBm and
2.68 GHz LOA swings 0.65 V pp against 1.43 V pp before, the limiter base
0.10 V against 0.23 V, and LIMP 0.46 V pp against 0.59 V pp. The same corner
gives 57 to 71 ohm of small-signal input at the top of the band.

Cause: the closed-loop gain is 1.8 to 2.2 instead of 3.7 to 4. The pair and
mirror give about half the transconductance of the common-emitter stage at
the same current, and the hv PMOS mirror and cascodes put the loop's
unity-gain frequency at 2.4 GHz at this corner against 11.9 GHz before. Ten
per cent more tail current moved the input by 1 ohm and worsened the
base-collector voltage.

Fix: the limiter's capacitive divider went from 3.2:1 to 1.8:1 (420 fF over
300 fF), so the limiter base gets more of the smaller swing. With the old
chain lo_path_2g68 there then gave 118 ps and 0.39 V (a 2.2:1 divider gave
only 3 mV of overlap margin), and with the chain of the entry above 110 ps,
0.41 V and 49.3 % duty. lo_amp_loop at ff, 3.6 V, -40 C gave a limiter base
swing of 0.46 V at +6 dBm against the 0.5 V of DR-1. The small-signal input
at ss, 3.0 V, 90 C (57.6 to 71 ohm) stays outside the plan's 50 ohm within
20 %, while the LO-port S11 from the transient is -13.6 dB there.

Chain runs free in an LO pause
------------------------------

A run of the LO path at tt with no LO at all (150 ns) showed LOP and the
back of the chain swinging from rail to rail at 390 MHz, the chain drawing
11 to 74 mA, VSSL rippling by 49 mV and the quad gates by 2.1 V. A 1 us
pause costs about 1000 CPU seconds in lo_gap because the solver follows the
oscillation through the whole pause. The old chain's 1 us pause cost as much
(145,820 time points, a step of 7 ps on average), so it probably ran free
too, but only the new chain's idle run was recorded.

Cause, not yet shown by a run that removes it: the self-biased front sits
at its threshold without LO, where three stages have a gain of several
hundred between their coupling corners. The NMOS sources of the front sit on
VSSL, so the ripple that the back's current puts on VSSL is an input to the
front, and the loop through the shared rail closes with gain above one. No
fix has been tried. Candidates are a front on its own filtered rail, or a
front that idles away from its threshold. The case is open on
``signoff/pending``, and the 1 us pause runs outside CI (``make
lo-gap-long``).


Device voltages at power-up
---------------------------

Seen once the startup bench took the stress probes of the bias block, the
TIA and the quad through its supply ramps. At fast_hot and the 1 us ramp the
replica follower XQRF reached 2.36 V of VCE (0.68 to 1.35 us), the catch
mirror XMQM 3.53 V from gate to drain (1.1 to 3.5 us), the servo input XMSA
3.32 V and the TIA follower cascodes 1.88 V of VCE. At slow_cold the catch
source's base fell 1.13 V below its emitter, past the 1.0 V of BVEBO.

Cause: the tails turn on with the supply, while the bleeder servo slews its
gate line of about 30 pF with 40 uA, so for about half a microsecond the TIA
and its replica have no bleed current and their collectors collapse. The
replica's output RO then rests at VSS under its sink while the cascode base
VFCASC is up, and the TIA outputs drag VCM and with it VFCASC down through
Rf and the quad. In the catch the sense stays off until the 1.8 Mohm trim
lifts its gate, 2 to 4 us after power-up, so the mirror's gate sits near VDD
while XMQN holds the base node at VSS, and the rail, which starts at VDD,
puts the source's emitter above that base.

Fix: an NMOS from the servo output to RO, gated by the servo's reference
CMX, pulls the bleeder line down with up to the replica sink's 0.37 mA while
RO sits a VT below its target, and is off once the servo is in range. The
replica cascode takes VFCASC through 50 kohm, and two diode-connected
npn13G2 hold its base within two VBE of the replica collector. The catch
mirror drives the base node through a PMOS cascode with its gate on VSSL,
and an npn13G2 base-collector diode from VSSL keeps the base within about
0.85 V below the rail. In ``signoff sim`` runs of the startup bench the
largest VCE at fast_hot is then 1.54 V, the largest gate voltage 3.02 V
(fast_hot) and the largest reverse VBE 0.85 V (slow_cold), and the settling
at fast_hot takes 0.23 us in place of 0.43 us.

The new devices left the operating points of rail_step at slow_cold and of
bias_loop at ss, 3.1 V, -40 C without a solution, while any one of
them removed let Newton converge. The node sets had never held the catch's
nodes. They now do, in a file of the bias block's own that bias_loop and
rail_step share, and in the TIA and whole-mixer node sets, and every one of
these runs converges. With the same node sets, the two mismatch samples of
tia_twotone at tt, its run at ff, 3.6 V, -40 C and the model bench's TIA run
at tt, which had found no operating point since the catch came in, converge
too.

Still open: at the other corners the 1 us ramp gives up to 1.81 V of VCE at
slow_cold (the replica's pair cascode XQRC before the reference starts, its
follower cascode XQRG and the TIA follower cascodes while the tails come on
at about 2.6 V), 1.61 V at tt, 1.604 V at ss, 3.0 V, 90 C and 1.62 V at ff,
3.6 V, -40 C. The row
startup_npn_vce is stated at 3.6 V and 90 C, where the BVCEO of 1.6 V is
given, so these cases stand on ``signoff/pending``.

Span and LO amplifier through a fast supply ramp
------------------------------------------------

Seen once the startup bench ramped the supply in 1, 2, 5, 10 and 100 us at
a step of 1 ns and printed the chain's span VDD - VSSL, and the new
startup_lo bench ramped the LO amplifier and the limiter with the LO on
from t = 0. At 3.6 V the span reached 3.51 V at fast_hot (2 us ramp), 3.46 V
with tt and 3.45 V with ss transistors at 90 C, and 3.44 V at ff, -40 C; it
stays above 3.3 V for ramps up to 10 us (3.31 V with ss at 10 us). The LO
amplifier's XQB reached 1.91 V of VCE with ss, 1.76 V with tt and 1.61 V
with ff transistors at 3.6 V and 90 C (1 us ramp), and the replica's
follower cascode XQRG 1.71 V with ss transistors.

Cause: while VDD is below the span's target the rail's error amplifier
drives the shunt gate to about 1.7 V and the shunt holds VSSL at VSS. Once
VDD passes the target the gate must come back to about 0.92 V before VSSL
can rise, and the amplifier's 40 uA tail, steered by a divided error that
grows with the ramp, takes about 0.5 us for it. In the LO amplifier the
cascode gate rises with VDD while the pair's bases wait for the low clamp,
whose 2 pF gate is charged by 13 uA, so XQB holds the cascode's whole
source voltage. In the replica the tail starts before the bleeders, RC
collapses, and the clamp diodes pull the follower cascode's base down with
it while its collector is on VDD.

Tried: a four times larger error-amplifier tail (160 uA, mirror four times
wider) gave 3.44 V (1 us), 3.45 V (2 us) and 3.25 V (5 us) at fast_hot, so
the gate's return stays limited by the small error at the amplifier's
input; it was left out.

Fix: the datasheet now allows a supply ramp of 20 us or slower, and the
start-up rows run a 20 us and a 100 us ramp, and the LO amplifier a 20 us
ramp with the LO on. In ``signoff sim`` runs of the startup bench at 20 us
the span stays at or below 3.21 V at every corner and crossing, and the
largest VCE at 3.6 V and 90 C is 1.53 V; in those of startup_lo the largest
VCE is 1.46 V, with ss transistors at 3.6 V and 90 C. At slow_cold the
20 us ramp still gives 1.66 V on XQRG and the TIA follower cascodes, where
no row holds it, so that case stays on ``signoff/pending``. A circuit that
holds a 1 us ramp needs a rail loop that tracks the supply through the ramp
rather than one that recovers from saturation.
