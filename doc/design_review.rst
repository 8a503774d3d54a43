Design review
=============

The plan of kanfilt was reviewed against its specification before any design work. Each fault below comes with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. The status column says what the present code does with it. Faults R1 to R8 are those of the review of the plan, faults S1 to S4 those of the second review of the plan, and fault D1 was found while building the first cut.

First measurement of the rail span
----------------------------------

Before sizing, one unit inverter of the filter (nfet_01v8_lvt 1/3.6 and a stack of six pfet_01v8_lvt 1/0.35) was swept against the rail at its trip point at the three corners by ``python3 -m kanfilt.sizing`` (schematic). The unit gm of 14.96 uS is the typical value at code 32 (1.225 V). The rail that each corner needs for it, after the MIM capacitance shift of the corner and for each trim value, is

=========  ===========  ========  ========  ========  ========
Corner     MIM shift    trim 00   trim 01   trim 10   trim 11
=========  ===========  ========  ========  ========  ========
tt         1.000        1.314 V   1.270 V   1.225 V   1.180 V
ss_cold    1.115        above     above     1.429 V   1.384 V
ff_hot     0.890        1.095 V   1.048 V   1.002 V   below
=========  ===========  ========  ========  ========  ========

Without the trim the rail would have to span 1.00 to 1.43 V at trim 10, which leaves no margin at either end. The trim step was therefore set to 12 % of the state capacitance, which puts every corner between 1.05 and 1.40 V at its best trim value (ss_cold at trim 11, ff_hot at trim 00).

Review table
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - The threshold spread of the lvt pair moves the rail that a fixed gm needs by 0.45 to 0.6 V against 0.45 V of rail span, so the cutoff lands near 0.77 MHz at ss_cold and 1.27 MHz at ff_hot.
     - blocks cutoff
     - A 2-bit capacitor trim in 12 % steps, searched before the code. Long NMOS. err when the search ends at code 0 or 63.
     - The unit sweep above. The cutoff bench prints code and trim at every corner. In the sign-off run (schematic) the search ended at code 34 and trim 10 at tt, 55 and 11 at ss_cold, 15 and 00 at ff_hot, with the cutoff at 1.000, 0.992 and 0.972 MHz. Met.
   * - R2
     - Flicker noise of short devices is twice its budget.
     - blocks noise
     - Every PMOS a stack of six L = 0.35 um devices, every NMOS 3.6 um long.
     - In the sign-off run the noise bench gave 108, 102 and 111 uVrms at tt, ss_cold and ff_hot (schematic). Met. The flicker and thermal parts are not yet printed apart.
   * - R3
     - Small devices and a quarter-size replica give 6 to 8 % cutoff spread.
     - blocks cutoff_mismatch
     - Device areas of 3.6 um2 (NMOS) and 2.1 um2 (PMOS) a finger. The replica is built from the filter's own unit fingers at half the mean state capacitance with the same trim.
     - In the sign-off run the cutoff_mismatch row gave 0.986 to 1.015 MHz over 8 samples at tt (schematic). Met. The model's coefficient Monte Carlo is not built and is listed in signoff/pending.
   * - R4
     - A search that keeps a bit while slow truncates, starts counting too early and reads a saturated count as an error.
     - risks cutoff
     - Threshold at the target less half a code, first wait of 24 us and 16 periods, 8 periods after each change, 12-bit saturating count read as slow, reset to code 32 and trim 10.
     - The logic bench (right, slow, fast, dead and saturating replica) passes in ``make test``. The transistor search in every search bench uses the same arithmetic.
   * - R5
     - At ss_cold and code 0 the core is off, the regulator's load falls to its divider and its phase margin to under 20 degrees.
     - blocks ldo_phase_margin
     - Compensation that holds from the divider alone to core and replica.
     - The ldo bench at codes 0, 32 and 63 with three loads gave, in the sign-off run, a worst margin of 73.5, 76.0 and 71.6 degrees at tt, ss_cold and ff_hot (schematic). Met.
   * - R6
     - Start-up measured at code 0 cannot hold, while the search always starts the replica at code 32.
     - blocks replica_startup
     - Start-up row at code 32 and trim 10, 20 us, inside the first wait of 24 us.
     - In the sign-off run the replica bench gave 1.8, 4.9 and 0.5 us at tt, ss_cold and ff_hot (schematic). Met.
   * - R7
     - Integrator compression sets the replica's amplitude and pulls its frequency by corner.
     - risks cutoff
     - A separate negative-gm cell (kf_negative) with its own tail sets the amplitude near 60 mV a side, and the integrators stay linear.
     - The cutoff bench prints the replica count of each search step beside the cutoff. The replica-to-filter ratio moves the result by 2.8 % at ff_hot against typical, inside the 5 % row.
   * - R8
     - Separate runs for each search step overrun the 30-minute CI.
     - risks CI
     - Each bench is one ngspice process with its search in .control, one mismatch draw.
     - CI prints its wall time at the end. The sign-off run took 21 minutes on 8 cores.
   * - S1
     - The 32 MHz clock reaching the held registers in sleep costs tens of uA, and the sleep deck does not contain the logic.
     - blocks sleep_current
     - kf_tune gates its clock at its input with a latch-based gate, enabled only while a search runs or a start is pending.
     - The logic bench checks that the gated clock does not toggle when idle. The routed kf_tune netlist in the sleep deck is not built and is listed in signoff/pending.
   * - S2
     - A sleep during a search returns late replica edges, a trial reads slow, and a wrong code is held with no error.
     - risks cutoff
     - kf_tune takes en. A fall of en while busy, or a timeout, aborts the search, restores code and trim from before it and raises err.
     - The logic bench cases sleep and timeout pass.
   * - S3
     - The natural reading of the trim connects more capacitance for a larger value, while the search keeps a bit when slow.
     - risks cutoff
     - Trim 00 connects all three groups and 11 none, so a larger trim is faster, as a larger code is. The logic bench's replica table covers all four trim values, and slow and fast parts end at trim 11 and 00.
     - The logic bench cases slow and fast pass. The model's replica table is not built and is listed in signoff/pending.
   * - S4
     - A trim group of two capacitors in series whose inner plates are held at V_C when open still loads both outputs with its full capacitance, so the trim does nothing.
     - blocks cutoff at the corners
     - Each group is one capacitor (two halves of opposite orientation) with a series switch to each output. When open, a third switch shorts the capacitor, and the outputs see only the junctions of the open switches.
     - A scratch AC run of the core schematic at tt on an ideal 1.2285 V rail gave 0.826, 0.904, 1.000 and 1.118 MHz for trim 00, 01, 10 and 11. The cutoff bench prints the trim found at every corner. Fixed.
   * - D1
     - With self-loaded and cross-coupled common-mode inverters of equal size the inverters' output conductance is left in the two lossless integrators, and the passband gain falls to 3.66 dB at tt, below the 3.77 dB of the function rows.
     - blocks function
     - Cross-coupled fingers 3 % wider than the self-loaded ones.
     - In the sign-off run the wake bench gave 4.94, 5.04 and 4.26 dB at tt, ss_cold and ff_hot (schematic). Met.
