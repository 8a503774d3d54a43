Design review
=============

The plan of kanfilt was reviewed against its specification before any design work. Each fault below comes with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. The status column says what the present code does with it. Faults R1 to R8 are those of the review of the plan, faults S1 to S4 those of the second review of the plan, faults T1 to T5 those of the review of the revision after the first cut, faults W1 to W14 those of the review of the drawn core and the signed-off circuit and of its revision, faults F1 to F5 those of the review of the device description and of the revised core, and faults D1 to D10 were found while building and measuring. Unless a row names another run, its figures come from the sign-off run of CI (``signoff run`` on signoff/kanfilt.toml and signoff/kf_core.toml), with the core extracted and the other blocks as schematics.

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

Without the trim the rail would have to span 1.00 to 1.43 V at trim 10, which leaves no margin at either end. The trim step was therefore set to 12 % of the state capacitance, which puts every corner between 1.05 and 1.40 V at its best trim value (ss_cold at trim 11, ff_hot at trim 00). On per-finger devices the step was later raised to 16 % and the unit gm of the capacitor sizing lowered to 13.98 uS, so that the slowest and the fastest crossing keep at least 8 codes to the ends (fault F1 and the design notes).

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
     - The unit sweep above. The filter bench prints the code and trim that kf_tune found at every corner. The search ended at code 34 and trim 10 at tt, 56 and 11 at ss_cold, 18 and 00 at ff_hot, with the cutoff at 0.991, 0.994 and 0.994 MHz. Met.
   * - R2
     - Flicker noise of short devices is twice its budget.
     - blocks noise
     - Every PMOS a stack of six L = 0.35 um devices, every NMOS 3.6 um long.
     - The filter bench's .noise gave 109, 104 and 110 uVrms at tt, ss_cold and ff_hot. Met. The flicker and thermal parts are not yet printed apart.
   * - R3
     - Small devices and a quarter-size replica give 6 to 8 % cutoff spread.
     - blocks cutoff_mismatch
     - Device areas of 3.6 um2 (NMOS) and 2.1 um2 (PMOS) a finger. The replica is built from the filter's own unit fingers at half the mean state capacitance with the same trim.
     - The cutoff_mismatch row gave 0.977 to 1.027 MHz over 8 samples at tt. Met. ``make mismatch-corners`` gave a cutoff of 0.963 to 1.029 MHz at ss_cold and 0.970 to 1.007 MHz at ff_hot, and HD3 of -46.6 to -45.9 dBc and -52.5 to -51.8 dBc, every sample inside the binding rows (runs/mismatch_corners.txt). ``make monte-carlo`` (400 samples on the model at tt, each cell's gm sigma of 0.19 to 0.37 % from 16 mismatched copies of the cell and the MIM unit's sigma from the kit) gave a cutoff sigma of 0.49 % and a passband gain sigma of 0.043 dB (runs/monte_carlo.txt).
   * - R4
     - A search that keeps a bit while slow truncates, starts counting too early and reads a saturated count as an error.
     - risks cutoff
     - Threshold at the target less half a code, first wait of 24 us and 16 periods, 8 periods after each change, 12-bit saturating count read as slow, reset to code 32 and trim 10.
     - The logic bench runs kf_tune on the model's replica table at tt, ss_cold and ff_hot (tests/cases/replica_frequency.txt, from ``make replica-table``) and on a slow and a fast part made from it, and checks each against the trim and code that it works out from the table, beside the dead, saturating, abort and timeout cases. It passes in ``make test`` and in the sign-off run. The filter bench runs kf_tune itself, so the transistor search and the logic are one code.
   * - R5
     - At ss_cold and code 0 the core is off, the regulator's load falls to its divider and its phase margin to under 20 degrees.
     - blocks ldo_phase_margin
     - Compensation that holds from the divider alone to core and replica.
     - The ldo bench at codes 0, 32 and 63 with three loads gave a worst margin of 73.5, 76.0 and 71.6 degrees at tt, ss_cold and ff_hot (schematic). Met.
   * - R6
     - Start-up measured at code 0 cannot hold, while the search always starts the replica at code 32.
     - blocks replica_startup
     - Start-up row at code 32 and trim 10, 20 us, inside the first wait of 24 us.
     - The replica bench gave 2.9, 5.2 and 0.5 us at tt, ss_cold and ff_hot (schematic). Met.
   * - R7
     - Integrator compression sets the replica's amplitude and pulls its frequency by corner.
     - risks cutoff
     - kf_negative, one cross-coupled unit finger a side, starts the loop, and kf_limiter holds the amplitude at 40 to 80 mV a side, so the integrators stay linear (see T2).
     - The replica bench prints start-up, frequency, amplitude and the replica's own HD3: 137, 126 and 124 mV peak differential and -46.4, -46.2 and -49.8 dBc at tt, ss_cold and ff_hot (schematic). The filter bench's log holds each search step's count. Met.
   * - R8
     - Separate runs for each search step overrun the 30-minute CI.
     - risks CI
     - Replaced by T1 and T5.
     - See T5.
   * - S1
     - The 32 MHz clock reaching the held registers in sleep costs tens of uA, and the sleep deck does not contain the logic.
     - blocks sleep_current
     - kf_tune gates its clock at its input with a latch-based gate, enabled only while a search runs or a start is pending.
     - The logic bench checks that the gated clock does not toggle when idle. kf_tune goes through the kit's OpenROAD flow (``make flow``) with the library's clock-gating cell, and its routed netlist on the kit's cell netlists sits in the sleep bench with its clock stopped. The sleep bench gave 0.098 uA at ff_hot with the logic, which now holds the retune, and 0.070 uA without it (``signoff sim``). Met.
   * - S2
     - A sleep during a search returns late replica edges, a trial reads slow, and a wrong code is held with no error.
     - risks cutoff
     - kf_tune takes en. A fall of en while busy, or a timeout, aborts the search, restores code and trim from before it and raises err.
     - The logic bench cases sleep and timeout pass.
   * - S3
     - The natural reading of the trim connects more capacitance for a larger value, while the search keeps a bit when slow.
     - risks cutoff
     - Trim 00 connects all three groups and 11 none, so a larger trim is faster, as a larger code is. The logic bench's replica table covers all four trim values, and slow and fast parts end at trim 11 and 00.
     - The logic bench cases slow and fast pass. The filter bench found trim 11 at ss_cold and 00 at ff_hot. The model bench takes the replica's frequency at nine codes for each of the four trim values at each corner, and its search lands on the same trim as the transistor search at every corner.
   * - S4
     - A trim group of two capacitors in series whose inner plates are held at V_C when open still loads both outputs with its full capacitance, so the trim does nothing.
     - blocks cutoff at the corners
     - Each group is one capacitor (two halves of opposite orientation) with a series switch to each output. When open, a third switch shorts the capacitor, and the outputs see only the junctions of the open switches.
     - Scratch AC runs of the extracted core at tt on an ideal 1.243 V rail gave 0.832, 0.919, 1.026 and 1.158 MHz for trim 00, 01, 10 and 11. Fixed.
   * - D1
     - With self-loaded and cross-coupled common-mode inverters of equal size the inverters' output conductance is left in the two lossless integrators, and the passband gain falls to 3.66 dB at tt, below the 3.77 dB of the function rows.
     - blocks function
     - Cross-coupled fingers 3 to 4 % wider than the self-loaded ones, centred between the corners (D4).
     - The filter bench gave 5.06, 5.34 and 4.27 dB at tt, ss_cold and ff_hot. Met.
   * - T1
     - One deck measures at the wrong code: the untrimmed AC sets code 32 and trim 10 with alterparam, which survives every later reset, so noise, HD3, current and wake run at code 32 while the deck prints the searched code.
     - risks hd3, noise, wake, active_current, function
     - One tuned bench, filter, runs the search once in a second circuit with kf_tune itself through d_cosim, then AC, .noise, one wake transient with the tone running (wake error, then HD3 and current from the settled part) and the untrimmed AC last. The main circuit is never reset, and the code and trim are read back from the sources before each analysis.
     - The filter bench writes the code and trim read back before each analysis to settings.txt, and its measurement step fails unless AC, noise and wake ran at the searched code and the untrimmed AC at code 32 and trim 10. Fixed.
   * - T2
     - A tail current proportional to the unit current does not track the unit gm, so a replica that starts at ss_cold runs at 115 to 175 mV at ff_hot, and the first cut ran at 209 to 276 mV peak differential with its own HD3 near -36 dBc.
     - blocks replica_startup, risks cutoff
     - Negative conductance from one cross-coupled unit finger a side (half the unit gm differentially at every code and corner) and a separate limiter (kf_limiter) that amplifies the swing by a ratio of unit fingers and clamps it.
     - Start-up margin (negative conductance over the loss, scratch AC of the replica alone, schematic) of 3.4, 4.6 and 1.9 at code 32 and trim 10 at tt, ss_cold and ff_hot, and 1.7 to 6.7 at codes 0 and 63 at every trim value. The replica bench row above. Met.
   * - T3
     - Segments of different widths land in different model bins, so g23 loses 7 to 10 % of gm against g21 and the filter-to-replica gm ratio moves 0.82 to 0.88 over the corners.
     - risks function, cutoff
     - Every transconductor finger is one 1 / 3.6 nfet under twelve 2 / 0.35 pfets in core, replica, kf_negative, kf_limiter and kf_vcm. The cross-coupled fingers are 1.020 to 1.030 um on the nfet and twice that on the pfet, inside the same model bins of 1 to 3 um as the plain fingers. Layout and schematic are the same multi-finger devices with the stacks' inner nodes strapped.
     - LVS of the drawn core (signoff/kf_core.toml) matches. The filter bench runs on the extracted core at every corner. Met.
   * - T4
     - The kit's MIM edge term moves 9.2 um units and the replica's 35 um plates apart by corner, about 1.2 % on the cutoff.
     - risks cutoff
     - Every capacitor of core and replica is a whole number of one 7 by 7 um unit cell. The replica also carries the core's extracted wiring for each unit cell, and 46 base units with groups of 6, so its trim steps match the drawn core's (D3).
     - The filter bench at ss_cold and ff_hot on the extracted core: 0.994 and 0.994 MHz. Met.
   * - T5
     - CI exceeds 200 CPU-minutes with one tuned bench, and the DAC's 336 units take 40 % of every whole-circuit transient.
     - costs CI
     - One transient for wake, HD3 and current. The search as one continuous transient in kf_tune's timing. The DAC's outer strings as one resistor each (the tap bench shows every step between 3.54 and 3.55 mV at the three corners). Merged fingers in the extracted core.
     - .ci/run prints its wall time and the CPU time of make check and its simulations. The last run before the revision took 1,642 s of wall time and 159.0 CPU-minutes in a fresh clone on 8 cores. The run of the revised circuit (fresh clone, empty HOME) took 3,648 s and 262.3 CPU-minutes, with ``make crossings``, ``make yield`` and the model studies running beside it on the same 8 cores for most of it, so both figures are high by an unknown share and this run does not show the 30-minute budget. In it the signoff run of signoff/kanfilt.toml took 2,238 s for its rows and 241 s for its faults, and that of signoff/kf_core.toml 969 s for its rows, the three AC runs on the extraction with resistance. The filter bench's search is one window shorter at tt and ss_cold. A run on an idle machine is still due.
   * - W1
     - The core's rail (0.8 um) and vss (0.65 um) were single met1 lines along the band, fed from one end with g33 and gb3 farthest away. On signoff's extraction with resistance the core alone read 0.987, 0.981 and 0.990 MHz at tt, ss_cold and ff_hot against 1.025, 1.049 and 1.013 MHz capacitance-only, and 3.42 dB of passband gain at ff_hot.
     - blocks cutoff, function
     - Metal 4 straps over the band, 8.1 um (rail) and 7.9 um (vss) wide, fed at both ends, with via stacks down to the met1 lines every 4 um. The cells that drive one state stand side by side (g12, g21, g23, g32, g33, gb3), and the state nodes drop to the bus every ten columns of the array. signoff/kf_core.toml signs off on signoff's extraction with resistance, with a cutoff row beside the gain row.
     - ``make core-resistance`` records the core with and without resistance at the searched rails (runs/core_resistance.txt, and runs/core_resistance_first_drawing.txt for the first drawing). Each strap is about 6 ohm end to end. Against the capacitance-only netlist, resistance lowers the cutoff by 1.4, 4.2 and 0.1 % and the gain by 0.06, 0.01 and 0.18 dB at tt, ss_cold and ff_hot, so the aims of 0.5 % and 0.1 dB are missed at tt and ss_cold for the cutoff and at ff_hot for the gain. The state tracks cause it (design notes, "Cutoff lowered by the state tracks"). Both rows of signoff/kf_core.toml hold, the cutoff at 0.959 MHz at ss_cold.
   * - W2
     - Eight samples gave the cutoff after the search a sigma of 1.40 % at tt, 2.03 % at ss_cold and 1.2 % at ff_hot, against 0.49 % from the core's coefficients, and ss_cold's samples reached code 58 of 63.
     - risks cutoff yield
     - Each sample's error is split into replica, core and rounding on short runs before anything is scaled. The largest term is the core's cutoff at a fixed setting, not the replica, so the replica was not grown.
     - ``make yield``, 30 samples at ss_cold and at ff_hot, before the revision (runs/yield_before.txt) and after it (the record then in runs/yield.txt, since replaced by later ones). The predicted sigma was 1.17 % at ss_cold and 0.81 % at ff_hot before, with the core's term at 1.15 and 0.80 %, rounding at 0.51 and 0.39 % and the replica at 0.39 and 0.25 %. After the revision (straps, interleaved band, trim groups, replica groups, threshold 549) it was 1.62 and 1.12 %, with the core's term at 1.34 and 0.86 %, so the aim of 1.2 % is missed at ss_cold and stands in signoff/pending. The core's term has had no attempt yet. On the redrawn core (F3), 60 samples at each of tt, ss_cold and ff_hot end between codes 38 and 43, 48 and 54, and 16 and 21, and the six crossings between codes 17 and 50, so every one keeps at least 9 codes to the ends (runs/yield.txt, runs/crossings.txt).
   * - W3
     - Each pair was drawn as A/2, B, A/2 blocks with dummies only at a cell's ends, and g33's self-loaded and cross-coupled inverters stood about 64 um apart.
     - risks function, cutoff with gradients
     - Signal pairs interleaved ABBA, and each cell's four common-mode inverters ABCDDCBA in one-finger blocks, with a dummy finger at each end of every group. An odd count puts one AB in the centre of the signal pair, and its last ABCD at the end of the common-mode group, each centroid within half a finger pitch.
     - DRC and LVS of the drawn core in the signoff run of signoff/kf_core.toml, with the planted fault self_loaded_cross caught by LVS. The band is 1,056 um long.
   * - W4
     - Every p net ran beside vss and every n net beside the next state's p net (out 275 fF against 127 fF to vss), and the extraction printed only the sum of both sides.
     - risks HD2, CMRR, supply rejection
     - Each pair runs between vss shields in the band, the bus, the drops and the array's channels. The extraction prints each side's load to vss and to the rest and every coupling between states.
     - ``make balance`` in make check fails where a state's two sides differ by more than 10 fF to vss (tests/test_extracted.py holds it in both orders). The drawn core reads 400 against 404, 487 against 492 and 548 against 551 fF. The loads to the other nets still differ by 10 to 31 fF, mostly through the stacks' inner nodes and the input.
   * - W5
     - The trim groups were 10.1, 9.1 and 8.2 % of the whole states, so C3 : C1 moved -3.6 % at trim 00.
     - risks atten_3mhz, response shape
     - Each group is sized to a fixed share of the whole state (MIM base, wiring, gate loads and the output load), 12 % at first and 16 % since the code map moved (F1). The replica takes groups of 8 on 40 base units, which give the core's trim step from 10 to 11 within 0.1 % at tt.
     - ``make extract`` prints the ratio error at every trim value. C2 and C3 against C1 are off by -1.8 and -1.2 % at trim 00 and +0.6 and +1.4 % at trim 11, against -3.6 % before. The attenuation at 3 MHz at ff_hot (trim 00) is 27.9 dB (filter bench, ``signoff sim``).
   * - W6
     - After the second trim step the search counted again a setting that it had already counted at code 32, 12 to 15 % of its time.
     - costs search time and CI
     - Bit 5 is decided from the count of the final trim's own window at code 32, where that trim is 10, 11 or 01. Trim 00 keeps a window of its own.
     - The logic bench checks seven windows (eight for trim 00) and that no setting is counted twice. The transistor search at tt took 195 us against 212 us (filter bench, ``signoff sim``).
   * - W7
     - The model's search was a Python copy of the RTL that nothing compared, and it still returned code 34 with the inverted-decision fault applied to the RTL.
     - risks model_cutoff's meaning
     - The model bench runs kf_tune's RTL in Icarus on its fitted replica table, and kanfilt/search.py was removed. The model reads the core's wiring loads from the extraction.
     - The model bench prints the RTL's steps, code and trim. It found 34/10, 55/11 and 18/00 at tt, ss_cold and ff_hot, against 34/10, 55/11 and 19/00 from the transistor search.
   * - W8
     - The model's wiring loads were typed in, the documents gave a railed search as keeping the previous setting, the rail as 7.14 mV a code and the search's start at 2 us, the output swing had no run behind it, and the routed netlist's converter left an unconnected input floating.
     - minor
     - Loads from the extraction, documents corrected to the runs, and an unconnected input of a routed cell is an error.
     - tests/test_routed.py. The datasheet gives the rail law from the model bench's rail run (0.991 V plus 6.98 mV a code at tt) and the swing from the filter bench's passband gain.
   * - W9
     - Deciding bit 5 from the last trim window's count would send the crossing ff with passives high (trim 00, code 38) to code 31, about 0.91 MHz.
     - blocks cutoff
     - The count of the final trim's own window is reused, and (00, 32) is counted in a window of its own.
     - The logic bench covers all four trim outcomes, the ff passives-high case among them. A test mutant that reads the last trim window fails the tt and ff passives-high cases. ``make crossings`` runs that crossing on transistors (runs/crossings.txt).
   * - W10
     - Scaling the replica attacks a term of about 0.28 %, while the rounding and the core's common-mode inverters are larger.
     - risks cutoff yield, area
     - The error is split in each sample and the largest term is named before any change. The replica was not scaled.
     - ``make yield`` (W2). The replica's own term is 0.39 % at ss_cold and 0.25 % at ff_hot, against 1.15 and 0.80 % from the core.
   * - W11
     - A true ABAB at the 0.27 um finger pitch cannot be drawn with shared horizontal rungs, and would make the band about 1,170 um long.
     - risks area, strap resistance
     - The smallest interleaved blocks that the rules allow (W3).
     - DRC and LVS of the drawn core. The band is 1,056 um long, and the straps still give about 6 ohm end to end.
   * - W12
     - The held code leaves the cutoff row within 20 to 25 degrees of the search. Code 34 and trim 10 found at 27 C gave 0.926 MHz at 0 C and 1.062 MHz at 70 C, a part searched at ss, 1.7 V and 0 C read +10.7 % at 70 C, and one searched at ff, 1.9 V and 70 C read -12.3 % at 0 C. The rail is flat in temperature, and no bench measured away from the search's temperature.
     - blocks the product's use
     - kf_tune retunes the held code on a track request between packets (datasheet, Retune sequence). The filter bench prints the held code's cutoff at the far end of the range, and a rail slope is the aim beyond the retune (W14).
     - The filter bench prints f3db_held_far_mhz at 70 C after a search at 0 or 27 C and at 0 C after one at 70 C, with no row. ``make retune-record`` (runs/retune.txt) runs the search, the retune 20 degrees away and the retune or full search at the far end at every corner with kf_tune in Icarus. On the drawing in use the held code read 1.025, 1.066 and 0.978 MHz 20 degrees away at tt, ss_cold and ff_hot, and every retune and search ended within 0.8 % of 1 MHz. The logic bench's retune cases pass.
   * - W13
     - A retune of one code a window with eight steps cannot cover the range, and cannot agree with a search by code. ss moves 9 codes from 70 to 0 C, and a new search at tt after heating takes trim 01 while a retune keeps trim 10, both near 1 MHz.
     - risks the retune's tests and use
     - The retune serves the few degrees between packets. It reaches four codes from the held code, and beyond that, or at code 0 or 63, it raises err and restores the held setting, so that a full search follows. It is compared with a search of the code alone at the held trim, and with a full search by cutoff within one code.
     - The logic bench shifts the model's replica table by one to four codes each way at tt, ss_cold and ff_hot, and each retune ends on the code of a code-only search at the held trim, with a full search on the same table within one code's step in frequency. A shift of six codes, a railed walk at each end, en low, a stopped replica, a track request during a search, a start request during a retune and a track request with no setting held are cases of their own. Planted on copies in tests/test_logic.py, a walk that stops one code late, one that keeps its last code on err, a reach of one code less and a retune taken without a held setting are each caught. On transistors, 20 to 50 degrees at ss_cold and ff_hot needed more than four codes and the full search took over (runs/retune.txt).
   * - W14
     - The rail slope's example circuit had the wrong sign. A current drawn from the regulator's feedback node adds about +0.8 mV a degree, and a pure PTAT current injected there moves the rail by about 240 mV at 27 C.
     - risks the slope attempt
     - Three attempts on kf_ldo, each zero near 27 C (design notes, Rail slope attempts): the divider's lower half in n+ diffusion, an injected current of PTAT less a matched CTAT from a bipolar core, and both together. Not adopted, the flat rail stays, and the retune carries the drift.
     - ``make rail-slope`` records the rail and the held code's cutoff at 0, 27 and 70 C at the three corners and the two crossings of passives against transistors (runs/rail_slope.txt on the flat rail, runs/rail_slope_attempt1.txt to attempt3.txt). The best attempt held tt within 1.3 %, but moved +2.20 % at ss_cold and about 10 % at both passive crossings, against the aim of 2 %, because the slope that holds gm differs by corner (about -1.3 to +0.1 mV a degree). Open in signoff/pending.
   * - F1
     - The netlists gave each merged device of N fingers (w = N, nf = N) the kit's corner shift of a wide transistor, about 15 mV less on the pfet at ss and ff than a drawn 1 um finger gets. The core alone at the searched rails read 0.997, 1.001 and 0.999 MHz at tt, ss_cold and ff_hot on the merged netlist and 0.997, 0.972 and 1.013 MHz with each finger its own device, and ss_cold's search would end about 2 codes higher on the chip.
     - blocks cutoff (code room), and the truth of every corner figure
     - Every transistor is written as one finger's width with nf = 1 and m and mult equal to its finger count, in the schematics, the typed-out netlists and the merged extraction. The threshold, the code map, the crossings and the yield were run again on that description.
     - tests/test_fingers.py in CI: 14 fingers in that form carry the current of 14 separate 1 um devices within 0.1 % at ss_cold and ff_hot, and one wide pfet does not (8.1 % more at ss_cold). ``make core-resistance`` sets the merged netlist beside signoff's per-finger extraction, which agree within 0.001 % in cutoff and gain at every corner (runs/core_resistance.txt). The searches ended at codes 39, 51 and 16 (see the design notes, Code room on per-finger devices), and on the redrawn core at 40, 51 and 19. LVS of the core in the sign-off run of signoff/kf_core.toml.
   * - F2
     - Wire resistance lowers the core's cutoff by about 1.4 % at every corner, 1.0 % of it on the state tracks (at ss_cold, scaling the state nets' resistors down a thousandfold gave +1.0 %, the rail's and vss's +0.25 %), while the documents laid 4.2 % at ss_cold on the tracks, most of which was F1. The replica sees none of it, so the search lands about 1.4 % low.
     - risks cutoff (a systematic 1.4 % of the 5 %)
     - The core is redrawn in two bands with the state tracks on metal 3, 1.2 um wide, and a drop at every column. Three attempts followed on that drawing (design notes, Wire resistance of the redrawn core), and the third is drawn.
     - ``make core-resistance`` on the per-finger extraction with and without resistance, on the same devices, at every corner. The single band read -1.64, -1.37 and -1.64 % at tt, ss_cold and ff_hot (runs/core_resistance_single_band.txt). The three attempts read -1.13, -0.76 and -1.13 %, -1.02, -0.68 and -1.03 %, and -0.85, -0.52 and -0.85 % (runs/core_resistance_attempt1.txt to attempt3.txt), with -0.009 to -0.016 dB of gain in each. The third drawing with each finger's nfet at 1.4 / 5.04 reads -0.85, -0.53 and -0.84 % (runs/core_resistance.txt). The gain's aim of 0.1 dB is met. The cutoff's aim of 0.3 % is missed after three attempts and stands in signoff/pending with the best figure. The core's cutoff row with resistance in signoff/kf_core.toml.
   * - F3
     - The core's mismatch term is the pfet stack, which carries 80 to 87 % of a finger's gm variance.
     - risks cutoff yield (sigma aim 1.2 %)
     - Four times the pfet gate area at the same W / L, twelve 2 / 0.35 devices a finger in every inverter cell of core and replica, the added gate load taken out of the MIM (design notes, Four times the pfet gate area).
     - ``make yield`` at tt, ss_cold and ff_hot, 60 samples each on per-finger devices. Before (runs/yield_six_device_stack.txt) the core's term was 0.99, 1.42 and 0.75 % and the predicted sigma 1.19, 1.73 and 0.98 %. The first attempt (runs/yield_attempt1.txt) read a core's term of 0.72, 1.05 and 0.58 % and a sigma of 0.83, 1.29 and 0.71 %, missing the aim at ss_cold. The second, the replica doubled, read 1.09 and 1.50 % at tt and ss_cold (runs/yield_attempt2.txt). The third, each finger's nfet at twice its gate area with the replica doubled, is the product. It reads a core's term of 0.46, 0.71 and 0.35 %, a sigma of 0.64, 0.93 and 0.48 % and a root-sum-square of 0.68, 0.95 and 0.56 % (runs/yield.txt), within the aim at every corner. Its record was made in a scratch tree on the same sources before they were adopted.
   * - F4
     - The yield record gave the sigma of the summed error as its headline, which carries a chance covariance of independent terms, booked the nominal part's rounding as systematic, did not sample tt, and did not say which netlist it used.
     - risks decisions taken on noise
     - The record states the root-sum-square of the replica, core and rounding sigmas with its 90 % interval from the chi-square distribution, the mean error across parts as the systematic term, the nominal part's own rounding apart, samples tt as well, 60 samples a corner, and names the netlists of its configuration.
     - tests/test_spread.py (known sigmas and intervals, both orders of the worst sample, a missing nominal, a garbled configuration). ``make yield`` (runs/yield_six_device_stack.txt) gives the root-sum-square of the terms as 1.15, 1.61 and 0.89 % at tt, ss_cold and ff_hot with their 90 % intervals, the systematic term as +0.23, -0.11 and -0.65 %, and names the merged extraction of the core and the schematics of the other cells.
   * - F5
     - Smaller faults: the README said that the model's code and trim were the transistor search's at every corner while its own table gave 18 and 00 against 19 and 00 at ff_hot; the dummies stand 2.25 um from their groups against 0.27 um inside them; a layout comment said that no state current runs far, untrue for x1 and gb3; each AC of the core on the resistance extraction swept 161 points; CI took 2,980 s and 220.7 CPU-minutes in a fresh clone on a loaded machine.
     - minor
     - The documents follow the runs. The core bench takes its gain at 10 kHz alone and the cutoff from a band of 0.8 to 1.25 MHz, and fails where the cutoff falls outside it. F8 later replaced the two sweeps by one from 10 kHz to 1.09 MHz. The two sign-off configurations run side by side, each with its time printed.
     - The README and the datasheet name their runs. ``.ci/run`` prints its wall time, the CPU time of its simulations, and the time of each sign-off run. Its fresh-clone runs after the solver change took 1,683 s and 171.2 CPU-minutes, and 1,408 s and 146.1 CPU-minutes on the final commit. With the retune's logic cases and the far-temperature AC it took 1,655 s and 167.2 CPU-minutes, with 1,440 s for signoff/kanfilt.toml and 344 s for signoff/kf_core.toml side by side, and 1,363 s and 140.1 CPU-minutes on the final commit (1,175 s and 235 s). On the redrawn core with twelve-device stacks it took 1,700 s and 179.1 CPU-minutes in a fresh clone with an empty HOME on an otherwise idle machine, with 1,571 s for signoff/kanfilt.toml and 1,149 s for signoff/kf_core.toml side by side, which leaves 100 s of the 30 minutes. A second fresh-clone run of the same circuit failed, because the core bench's operating points on the extraction with resistance reached signoff's time-out of 30 minutes at tt and ff_hot (design notes, Operating point of the resistive core at ss_cold). With noopiter the final commit's fresh-clone run took 1,647 s and 165.9 CPU-minutes, with 1,507 s for signoff/kanfilt.toml and 848 s for signoff/kf_core.toml, both SIGNOFF PASS.
   * - F6
     - Both two-band drawings left a 2.57 by 0.5 um piece of the metal 3 shield without a via to vss. Its node in the extraction had only capacitors, the operating point was singular, and the ldo bench measured no Miller loop at any corner or crossing, so its margin row was not measured.
     - blocks the regulator's margin row
     - A shield piece takes one stitch wherever it fits or is left out, and the merged extraction fails on a node that no device or port touches (design notes, Floating shield piece).
     - tests/test_extracted.py (a piece touched by capacitors alone fails, both with and without it). ``make regulator`` at the corners and the crossings on the new extraction (runs/regulator.txt, runs/regulator_crossings.txt), and the ldo row in both sign-off runs.
   * - F7
     - On the two-band core the search ends outside the stretch of 2 % at both passive crossings, 1.035 and 0.978 MHz, because the core against the replica moves 3.0 % above and 2.3 % below its ratio at tt there. The capacitors' corner alone moves it as far, while the replica's base count holds the ratio at ss_cold and ff_hot, where the transistors' corner moves with the capacitors'.
     - risks the stretch cutoff at the passive crossings
     - Open. The replica's MIM share of each state is to be matched to the core's (design notes, Tracking across the passives' corners).
     - ``make crossings`` (runs/crossings.txt) and ``make tracking`` (runs/tracking.txt). With the nfet of 1.4 / 5.04 and the replica doubled the search ends at 1.023 and 0.971 MHz there, the ratio moves 3.2 % above and 2.5 % below tt's, and at tt a change of the MIM moves the core's cutoff by 0.83 of it and the replica's frequency by 0.73 of it. The stretch row stands in signoff/pending.
   * - F8
     - A fresh-clone run failed when the core bench on the extraction with resistance had not finished at ff_hot after signoff's 30 minutes. Each of its two AC analyses repeats the operating point, 180 iterations of dynamic gmin stepping on a netlist that holds 3.9 to 4.7 GB, and one such run beside a dozen other simulations took over 16 minutes where it takes 202 s alone.
     - blocks CI
     - The core bench sweeps once, 37 linear points from 10 kHz to 1.09 MHz, so each corner needs one operating point (design notes, Operating point of the resistive core at ss_cold).
     - tests/test_core_bench.py (a known pole at 1 MHz, 0.96 MHz and 0.5 MHz, and a cutoff above the sweep that fails). At ff_hot alone the run took 95 s against 202 s, with the same gain and the cutoff 0.016 % lower. ``signoff run signoff/kf_core.toml`` passed on the drawing in use with its rows in 281 s.
   * - F9
     - The fresh-clone run with the doubled replica took 1,874 s, over the 30 minutes, because the replica bench at each corner took about 500 s after the filter runs and the regulator's planted fault ran the ldo bench at three corners on two places.
     - blocks CI
     - The replica and ldo decks ask for KLU (design notes, Sign-off time with the doubled replica). The filter deck keeps the default solver for its noise analysis.
     - At tt on an idle machine the replica bench took 311 s against 415 s and the ldo bench 138 s against 187 s, with the same figures to five digits. The next fresh-clone run of ``.ci/run`` with an empty HOME passed both configurations in 1,531 s and 168.8 CPU-minutes.
   * - D2
     - The HD3 measurement took its FFT from t = 0 through the filter's start transient and read 4 dB worse than the settled periods (-43.0 against -47.2 dBc at tt).
     - risks hd3
     - HD3 over whole periods from 10 us after enable.
     - A test tone with a decaying ring and an HD3 of -40.0 dBc reads -34.9 dBc with the old code and -40.0 dBc with the new. Fixed.
   * - D3
     - Each trim group of the drawn core carries 12 fF of wiring a unit cell against 5.5 fF on the state nodes, so the filter's trim steps are 0.8 % larger than the replica's, and the cutoff after the search fell to 0.955 MHz at ff_hot (trim 00), with one of six mismatch samples at 0.945 MHz.
     - blocks cutoff at ff_hot
     - The replica carries the core's extracted wiring for each unit cell on its state and trim nodes, and 46 base units with groups of 6.
     - Scratch runs on an ideal rail (AC of the extracted core, transients of the replica's schematic) put the filter-to-replica ratio within 1.0 % over the three corners at their trim values. The cutoff row above. Fixed.
   * - D4
     - The output-conductance cancellation is a fixed share of gm, while the stacked PMOS's go/gm rises from 0.0053 at ss_cold to 0.0133 at ff_hot, so the core's passband gain moved 4.17 to 5.11 dB over the corners.
     - risks function
     - The cancellation is centred between the corners by the cross-coupled finger width of each cell (1.035 um in g12 and g23, 1.040 um in g32, 1.030 um elsewhere).
     - The core's own row (signoff/kf_core.toml) gave 4.97, 5.24 and 4.30 dB at tt, ss_cold and ff_hot. runs/gain_attempts.txt records both attempts. The aim of 4.27 to 5.27 dB holds on the core alone but the whole circuit's 5.34 dB at ss_cold is 0.07 dB above it.
   * - D5
     - CI's mismatch rows run at tt alone, while the extreme corners carry the largest systematic error.
     - risks cutoff, hd3
     - Eight fixed-seed samples of the filter bench at ss_cold and at ff_hot, once, outside CI.
     - ``make mismatch-corners``: a cutoff of 0.963 to 1.029 MHz at ss_cold and 0.970 to 1.007 MHz at ff_hot, and HD3 of -46.6 to -45.9 dBc and -52.5 to -51.8 dBc, every sample inside the binding rows (runs/mismatch_corners.txt).
   * - D6
     - The corners of the specification do not cover ss at 1.9 V, ff at 1.7 V, the other temperature, or passives against transistors.
     - risks every row
     - The shortest bench of each block at the six crossings, once, outside CI.
     - ``make crossings`` on the drawing in use, with the nfet of 1.4 / 5.04 and the replica doubled (runs/crossings.txt): the cutoff between 0.971 and 1.023 MHz at codes 20 to 49, and every binding row met except the regulator's margin, which went unmeasured at ff, 1.7 V and 70 C where the Miller loop at code 63 with both loads found no crossing of unity (design notes, Regulator margin unmeasured with the doubled replica). The stretch cutoff of 2 % is missed at both passive crossings and the stretch HD3 at ff, 1.9 V and 0 C (-44.2 dBc), and the active current reads 1.016 mA at ff, 1.9 V and 70 C with passives high against the 1.0 mA that the specification sets at tt, all listed in signoff/pending. ``make regulator`` with the crossings' configuration gives a main loop margin of at least 70.9 degrees and a replica start-up of at most 3.8 us (runs/regulator_crossings.txt).
   * - D7
     - The model's cubic terms, taken from a cell's DC transfer with its input common mode held, read HD3 of -58.0 dBc at 200 mVpp against -47.0 dBc on transistors, because the states' common mode moves with the square of their swing.
     - risks the model's dynamic range
     - Each state's cubic term and swing-dependent loss come from a block of its own writers with the common mode free.
     - ``make dynamic-range`` reads -45.0 dBc from the model against -47.3 dBc from the extracted core alone on the same rail at tt (runs/dynamic_range.txt).
   * - D8
     - A coefficient cell drawn with another cell's finger count (g23 with g32's 13 fingers) raises the cutoff at a fixed code by 3.5 %, which the search then re-centres, so the tuned rows of the filter bench pass.
     - risks the filter's shape
     - The model bench compares the model, built from the synthesis's coefficients and block simulations, with the extracted core at the model's code and trim.
     - The model_cutoff row gave 0.47, 0.09 and 0.03 % at tt, ss_cold and ff_hot (``signoff sim``). The planted fault g23_fingers, that slip in netlist and layout, gave 3.88, 3.47 and 3.48 % in a patched copy, and the sign-off run's fault check holds it caught.
   * - D9
     - The documents gave a wake under 1 us, true at the filter bench's tone phase of 144 degrees only.
     - minor
     - The documents state the phase.
     - A scratch copy of its wake at tt read 1.19 us at 90 degrees.
   * - D10
     - The n implant of each band's rail tap row ended flush with the row at both ends, against the kit's nsd.5a of 0.125 um, which signoff's DRC does not report.
     - breaks a kit rule
     - The implant runs 0.13 um beyond each end.
     - ``make implants`` in ``make check`` finds no nsd.5a error in the drawn core, and its tests find a margin of 0.10 um and an implant ending at the tap.
