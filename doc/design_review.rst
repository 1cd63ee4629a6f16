Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation from the
kit's model cards. Each finding below was worked through a concrete failing case
and the plan was changed. The last column names the bench or run that covers the
finding in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Injecting the loop-gain source between the divider tap and FB drives a
       600 kOhm node into FB's gate capacitance, so the FB pole drops out of
       the measured loop. At ff_hot, 200 uA, active, that read 67 degrees where
       the loop has 55, and a UGF 13% low.
     - serious
     - The loop bench injects between VOUT and the top of the divider, where
       the source is a few ohms against megohms. FB keeps its real capacitance.
     - loop bench (``benches/loop.sp``), and a one-off cross-check against the
       ringing of a small closed-loop load step at tt (below)
   * - 2
     - An ideal 20 uA sink present from t = 0 pulls VOUT below ground while VIN
       is still 0 and the pass device is off (about -1 V at ss_cold), or leaves
       no operating point. The soft start then spans 2.2 V and boot takes
       about 200 us.
     - serious
     - The load is a kit NMOS current sink mirrored from a bench current, so an
       unpowered domain draws nothing. The ramp is budgeted at I_tail / Cc from
       the VOUT actually reached.
     - boot bench, which prints the lowest VOUT of the run (``vout_min``);
       cold_boot at every corner
   * - 3
     - The UGF budget did not close. A 0.8 uA sleep tail with 12 pF gives 31 to
       41 degrees in sleep and 24 to 27 degrees in active at ff_hot, 85 C. The
       worst case is res low and hot, because gm1 depends on R alone and
       gm_pass falls with heat, while Cc and CL are both MIM. gm_pass at 20 uA
       is 0.36 to 0.58 mS, not the 0.47 mS of an n Vt estimate.
     - serious
     - Sleep tail 0.5 uA, active tail 3 uA, Cc of 20 to 25 pF never switched,
       each UGF at or under 40% of its lowest simulated p2, and a compensated
       divider.
     - sleep_pm and active_pm at every corner, each at 0 and 85 C
   * - 4
     - Enabling the second Rz segment by moving its gate onto the replica node
       X dumps 0.26 to 0.6 pC there, which only I_load / N (0.2 uA at 200 uA)
       drains. Rz opens for 3 to 7 us and the loop runs uncompensated, with a
       growing ring near 650 kHz to 1.1 MHz.
     - serious
     - Both segment gates stay on X at all times. The range bit connects the
       second segment through a series switch in its channel.
     - range bench, which probes X; row range_change_replica (x within 50 mV
       of its level, project row) and both range rows at every corner
   * - 5
     - The replica diode Md on VOUT needs about 1.14 V of Vsg at 5 mA, ss_cold,
       at the pass device's current density, which puts X at 0.06 V. Its NMOS
       mirror drops out and Rz x gm_pass reaches about 3. No specification row
       sees this.
     - moderate
     - Md and the Rz segments share an n-well tied to VOUT, and Md runs at a
       lower current density, so X stays at 0.2 V or more.
     - loop bench figure ``rz_gm`` and ``x_v`` (printed, no row) at both ends
       of each span, every corner
   * - 6
     - Below a VOUT of about 0.5 V the replica is off and Rz opens, so Cc floats
       and the early boot has no soft start.
     - moderate
     - A res_high_po bound of about 15 kOhm across the triode keeps Cc on VOUT.
     - boot bench
   * - 7
     - The plan said that 20 uA needs 1.8 ms to bleed 36 mV from 1 nF. It is
       1.8 us.
     - minor
     - Figure corrected. The READY hold stays, to limit boot overshoot, and
       READY has no path to fall while the reference runs.
     - boot bench (``vout_peak``)
   * - 8
     - Active supply rejection at 10 kHz comes out near 27 dB at tt, since Cc
       ties the gate to VOUT (PSRR about 0.83 f / UGF).
     - minor
     - Kept as a stretch row and printed as a miss if so. No phase margin is
       traded for it.
     - psrr bench (stretch row active_psrr)

A claim that an upward excursion at 200 uA bleeds at 0.2 mV/us was checked and
not accepted, because 200 uA into 1 nF is 200 mV/us.

Loop bench against ringing
--------------------------

We checked the loop bench against the closed loop once, at tt, 27 C, on the
schematic (``make ringing``, which runs ``benches/ringing.sp``). A 10% load step
with a 10 ns edge is applied at VOUT. The dip and the first turning point past
the final value give the damping and the ring frequency, which are read as a
two-pole loop (``benches/post/measure.py ringing``). The loop-bench figures are
from ``signoff sim signoff/rufous_rail.toml loop --corner tt --at temp=27``.

.. list-table::
   :header-rows: 1

   * - Point
     - Loop bench PM / UGF
     - From the ringing
   * - sleep, 20 uA, step 2 uA
     - 69.3 deg / 21.2 kHz
     - 70.8 deg / 21.5 kHz (zeta 0.82, overshoot 1.07%, ring 21.3 kHz)
   * - active, 0.2 mA, step 20 uA
     - 75.9 deg / 112 kHz
     - no turning point past the final value, so no figure

The sleep point agrees within 1.5 degrees and about 1%. The active point is
overdamped, which is consistent with its larger margin but gives no number to
compare.

Findings after the core was drawn
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 9
     - Finding 4 did not reproduce. With segment B switched at its gate
       (``tests/faults/rz_gate_switched.patch``), x moves 64 to 181 mV at a
       range change, against 26 mV at most with the series switch. VOUT moves
       17.2, 22.4 and 31.3 mV at ss_cold,
       tt and ff_hot, against 17.8, 22.7 and 31.3 mV without the fault, so
       the range rows do not catch the slip. At 20 uA, where I_load / N is ten
       times smaller, VOUT moves 16.2 mV with the fault and 16.6 mV without it
       (tt, a one-off run of the range deck at 20 uA).
     - minor
     - None in the circuit. The series switch stays, because it keeps x clean
       and costs nothing. The planted fault against range_change_deviation is
       kept and listed as not caught. The project row range_change_replica
       holds x within 50 mV at a range change, which is the rule that finding
       4 set, and catches the same patch.
     - range bench in the faults check of ``signoff run
       signoff/rufous_rail.toml`` (faults rz_gate_switched and
       rz_gate_switched_replica), extracted core
