Crossing runs
=============

Before the corners count as closed, each block's shortest bench is run once
at the crossings that the specification's ranges allow, outside CI. The CI
corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives and
HBT) and fast_hot (ff, 3.6 V, 90 C, bcs). A crossing keeps the process and
passives of a CI corner and moves its temperature or supply with ``--at``.
The skewed processes and the typical devices with extreme passives are
corners of ``benches/long.toml``, which CI does not run. The LO path runs
take the extracted chain and quad; every other figure here comes from the
schematic.

You repeat a run with the command in its row, from the project root, for
example ``signoff sim signoff/ilomix.toml lo_path --corner slow_cold --at
temp=90 --samples 0``.

LO path
-------

lo_path_2g68 drives the LO amplifier, the limiter, the chain and the quad
with the bias block from a 50 ohm source at -3 dBm and 2.68 GHz. The chain
and the quad are their extracted netlists (the chain with its DC-coupled back
and coupled stages 5 and 7), the other blocks schematics, and the LO
amplifier is the steered pair with the 1.8:1 limiter divider. The command of
each run is ``signoff sim signoff/ilomix.toml lo_path_2g68 --samples 0`` with
the options given.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Command
     - Gate edge
     - Overlap margin
     - Duty
     - Chain current
   * - ss, 3.0 V, 90 C
     - ``--corner slow_cold --at temp=90``
     - 109.7 ps
     - 0.41 V
     - 49.3 %
     - 35.9 mA
   * - ff, 3.0 V, 90 C
     - ``--corner fast_hot --at vdd=3.0``
     - 101.6 ps
     - 0.46 V
     - 49.7 %
     -
   * - ff, 3.6 V, -40 C
     - ``--corner fast_hot --at temp=-40``
     - 78.4 ps
     - 0.41 V
     - 51.0 %
     -

The chain current is printed here at 2.68 GHz, and only the first run's is
given. The skewed processes and the passive corners of ``benches/long.toml``
(sf, fs, tt_bcs, tt_wcs) were started for lo_path_2g68, lo_amp_loop and
rail_step, and their figures are not recorded here because the runs had not
finished when this revision was written. lo_gap ran at tt, at 27, 90 and
-40 C, with every block of this revision: 3.08, 3.05 and 3.09 V as the
largest gate voltage and 3.08 V as the largest span.

LO amplifier
------------

lo_amp_loop drives the steered-pair LO amplifier into the limiter at 0.68
and 2.68 GHz and -3, 0 and +6 dBm. The input resistance is the small-signal
one from 0.68 to 2.68 GHz, the S11 the worst of the six transients. The
command of each run is ``signoff sim signoff/ilomix.toml lo_amp_loop`` with
the options given.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Command
     - Phase margin
     - Input resistance
     - Small-signal gain
     - Smallest pair VCE
     - Largest npn13G2 VCE
     - Worst S11
   * - ss, 3.0 V, 90 C
     - ``--corner slow_cold --at temp=90``
     - 98.9 deg
     - 57.7 to 72.4 ohm
     - 1.76 to 1.99
     - 0.48 V
     - 1.38 V
     - -13.7 dB
   * - ff, 3.0 V, 90 C
     - ``--corner fast_hot --at vdd=3.0``
     - 95.8 deg
     - 48.0 to 53.5 ohm
     - 1.93 to 2.04
     - 0.59 V
     - 1.32 V
     - -19.3 dB
   * - ff, 3.6 V, -40 C
     - ``--corner fast_hot --at temp=-40``
     - 86.3 deg
     - 42.8 to 44.1 ohm
     - 2.27 to 2.37
     - 0.84 V
     - 1.60 V
     - -16.5 dB

No pair device saturates at any crossing. The small-signal input at ss,
3.0 V, 90 C lies above the plan's 50 ohm within 20 % at the top of the band,
while the transient S11 there is -13.7 dB (doc/failures.rst). At ff, 3.6 V,
-40 C the largest npn13G2 VCE of the amplifier and the limiter is 1.596 V
against 1.6 V, and the limiter base swings 0.46 V peak against the 0.5 V of
DR-1. The lower unity-gain crossing of the loop, near 100 MHz, has 137.8 to
150.7 deg of margin at these crossings.

Rail regulator
--------------

rail_step steps a stand-in chain load from 40 to 10 mA in 1 ns and back, on
the bias block alone (``signoff sim signoff/ilomix.toml rail_step`` with the
options given).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Command
     - Static span
     - Largest span
   * - ss, 3.0 V, 90 C
     - ``--corner slow_cold --at temp=90``
     - 2.94 V
     - 2.97 V
   * - ff, 3.0 V, 90 C
     - ``--corner fast_hot --at vdd=3.0``
     - 2.94 V
     - 2.97 V
   * - ff, 3.6 V, -40 C
     - ``--corner fast_hot --at temp=-40``
     - 3.02 V
     - 3.06 V

At a 3.0 V supply the regulator is in dropout by design, so the span is the
supply less the shunt's drop. With the TIA attached, as bias_loop has it,
the operating point of this bench failed at ss, 3.0 V, 90 C, so the bench
takes the bias block alone.

TIA and bias block
------------------

tia_overload drives the TIA and the held quad with the IF equivalent of the
absolute maximum input, tia_twotone with two tones at two levels 6 dB apart
and at the maximum input, and tia_loop breaks the TIA loop with the quad and
the RF balun at its input. Every command below is ``signoff sim
signoff/ilomix.toml BENCH`` with the corner and crossing in its row and
``--samples 0``, except the passive corners ``tt_bcs`` and ``tt_wcs``, which
are corners of ``benches/long.toml``. The runs at the crossings of 3.6 V and
-40 C and of 3.0 V and 90 C are of the follower-cascode reference with its
1.4 VBE multiplier and of the node sets chosen by supply.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 3.6 V, -40 C (``--corner fast_hot --at temp=-40``)
     - ss, 3.0 V, 90 C (``--corner slow_cold --at temp=90``)
     - ff, 3.0 V, 90 C (``--corner fast_hot --at vdd=3.0``)
   * - tia_overload
     - largest VCE 1.538 V, largest gate voltage 2.59 V
     - largest VCE 1.547 V, largest gate voltage 2.38 V
     - largest VCE 1.452 V, largest gate voltage 2.38 V
   * - tia_twotone
     - OIP3 +36.6 dBm, level spread 0.41 dB, smallest VCE 0.50 V, smallest
       follower current 3.07 mA
     - OIP3 +28.6 dBm, level spread 0.60 dB, smallest VCE 0.43 V, smallest
       follower current 2.82 mA
     - OIP3 +29.5 dBm, level spread 0.45 dB, smallest VCE 0.46 V,
       smallest follower current 4.43 mA
   * - tia_loop
     - phase margin 90.3 deg, open-loop gain 52.9 dB
     - phase margin 92.1 deg, open-loop gain 48.5 dB
     - phase margin 90.9 deg, open-loop gain 49.6 dB
   * - bias_loop
     - not run
     - smallest margin 61.1 deg, rail regulator in dropout (gain 0.05)
     - smallest margin 58.4 deg, rail regulator in dropout (gain 0.05)
   * - startup
     - 0.29 us
     - 4.95 us
     - 4.94 us

Start-up is the later of a 20 us and a 100 us supply ramp, counted from the
supply reaching 90 %, from ``signoff sim`` runs of the startup bench with
those ramps. bias_loop at ff, 3.05 V, 90 C (``--corner fast_hot --at
vdd=3.05``) gives 58.4 deg since its nodes are shunted for the operating
point. At ss, 3.0 V, 90 C bias_loop also ran at 3.05, 3.1 and
3.2 V and gave 61.0 to 61.1 deg, with the rail regulator at 102.5 deg at
3.2 V. Because of the rows at -40 C, the command at ff, 3.0 V, 90 C also ran
tia_overload and tia_twotone at ff, 3.0 V, -40 C, which gave a largest VCE of
1.481 V at the absolute maximum input and an OIP3 of +32.6 dBm with a level
spread of 0.62 dB. At tt, 3.3 V, -40 C (``--corner tt --at temp=-40``)
tia_twotone gives +34.8 dBm, a 0.53 dB level spread, 0.47 V of smallest VCE
and 2.20 mA of smallest follower current, and tia_overload 1.529 V. At tt,
3.3 V, 90 C tia_overload gives 1.562 V and tia_loop 90.8 deg.

Before the fix, tia_overload gave 1.615 V at ff, 3.6 V, -40 C, tia_twotone
found no operating point there, and tia_overload and tia_loop found none at
ss, 3.0 V, 90 C, and tia_twotone found none at tt, 3.3 V, -40 C. Design
failures gives the causes under "Overload at ff, 3.6 V and -40 C", "Two-tone
operating point at ff, 3.6 V and -40 C" and "Operating point at ss, 3.0 V, 90
C". The cases at ff, 3.6 V, -40 C and at ss, 3.0 V, 90 C are kept in CI as
the rows tia_overload_vce_fast_cold, tia_oip3_level_spread_fast_cold,
tia_overload_vce_slow_hot and tia_phase_margin_slow_hot. The start-up at ff,
3.6 V, -40 C is the row bias_startup_fast_cold, and the low supplies of
bias_loop the row bias_loop_phase_margin_low_supply.

bias_loop at ss, -40 C and 3.05, 3.1 and 3.2 V (``--corner slow_cold --at
vdd=3.05,3.1,3.2``) gives 58.1 deg at each supply after the fix. The rail
regulator's largest gain is 0.06 at 3.05 V, and it has 101 deg at 3.1 V and
124 deg at 3.2 V.

The skewed processes and the passive corners of ``benches/long.toml`` ran
with the follower-cascode reference of this revision, from the command
``signoff sim benches/long.toml tia_overload tia_twotone --corner
sf,fs,tt_bcs,tt_wcs --samples 0``. Because of the rows with ``at``, it also
ran each corner at -40 C (both benches) and 90 C (tia_overload).

.. list-table::
   :header-rows: 1

   * - Corner
     - tia_overload, largest VCE at 27, -40 and 90 C
     - tia_twotone at 27 C (OIP3, level spread, smallest VCE, smallest follower current)
     - tia_twotone at -40 C
   * - sf, 3.3 V
     - 1.568, 1.543, 1.584 V
     - +33.5 dBm, 0.40 dB, 0.47 V, 3.02 mA
     - +34.6 dBm, 0.49 dB, 0.48 V, 2.24 mA
   * - fs, 3.3 V
     - 1.530, 1.516, 1.540 V
     - +33.9 dBm, 0.47 dB, 0.46 V, 2.91 mA
     - +35.0 dBm, 0.57 dB, 0.47 V, 2.15 mA
   * - tt, bcs passives
     - 1.565, 1.541, 1.579 V
     - +34.0 dBm, 0.30 dB, 0.51 V, 3.96 mA
     - +35.1 dBm, 0.36 dB, 0.51 V, 3.15 mA
   * - tt, wcs passives
     - 1.537, 1.521, 1.547 V
     - +33.3 dBm, 0.60 dB, 0.42 V, 2.12 mA
     - +34.2 dBm, 0.76 dB, 0.43 V, 1.39 mA

Every figure meets its row. The largest gate voltage in tia_overload lies
between 2.37 and 2.38 V at each of these corners.

Start-up and the rail catch at power-up
---------------------------------------

After the bias block gained its bleeder boost, its replica cascode clamp
and the catch's mirror cascode and base diode, rail_step ran at the
crossings below with ``signoff sim signoff/ilomix.toml rail_step --samples
0`` and the options given (its ff, 3.6 V, -40 C line is from the
clean-clone CI run of 7e89d98). startup ran there with the same command,
its 20 us and 100 us ramps at a step of 1 ns or less. Its figures are the
largest of both ramps, and the settling is that of the slower ramp.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Command
     - Largest VCE
     - Largest reverse VBE
     - Largest gate voltage
     - Largest span in startup
     - Settling
     - Largest span in rail_step
   * - ss, 3.0 V, 90 C
     - ``--corner slow_cold --at temp=90``
     - 1.34 V
     - 0.68 V
     - 2.09 V
     - 2.95 V
     - 4.95 us
     - 2.97 V
   * - ff, 3.0 V, 90 C
     - ``--corner fast_hot --at vdd=3.0``
     - 1.14 V
     - 0.66 V
     - 2.14 V
     - 2.95 V
     - 4.94 us
     - 2.97 V
   * - ff, 3.0 V, -40 C
     - the same command, for the rows at -40 C
     - 1.51 V
     - 0.81 V
     - 2.07 V
     - 2.97 V
     - 4.97 us
     - 2.99 V
   * - ff, 3.6 V, -40 C
     - ``--corner fast_hot``, for the rows at -40 C
     - 1.52 V
     - 0.81 V
     - 2.59 V
     - 3.19 V
     - 0.29 us
     - 3.08 V

At these crossings every figure is within its limit. The skewed processes and the passive corners of
``benches/long.toml`` were not run for these benches.
