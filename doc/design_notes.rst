Design notes
============

Each failure met while building kanfilt is kept here with its cause and its fix. Every figure here comes from the run that each note names, at the corner named, on the schematic unless the note says that the core was extracted.

Core passband gain 1.1 dB low
-----------------------------

The first core, with self-loaded and cross-coupled common-mode inverters of equal size, gave 3.66 dB of passband gain at tt against 4.77 dB by design. The output conductance of the inverters (gm/go is 55 to 110 for the unit finger) was left uncancelled and damped the two lossless integrators. The cross-coupled fingers were made 3 % wider than the self-loaded ones, so their extra negative conductance cancels the output conductance at typical. The core then gave 4.85 dB at tt, 4.93 dB at ss_cold and 4.29 dB at ff_hot (scratch AC runs of the core on an ideal rail at the rail and trim that each corner needs).

Core passband gain moving with the corner
-----------------------------------------

With cross-coupled fingers 3 % wider in every cell, the extracted core gave 4.84 dB at tt, 5.11 dB at ss_cold and 4.17 dB at ff_hot (the core bench, ``signoff run signoff/kf_core.toml``). One factor at a time from tt showed that the rail alone moves the gain by under 0.05 dB. The inverters sit at their trip point, where each device's margin above saturation is about its own threshold, whatever the rail. The stacked low-threshold PMOS loses that margin at the fast corner and at 70 C, and its go/gm rises from 0.0053 at ss_cold to 0.0133 at ff_hot, while the long NMOS stays at 0.0046 to 0.0049. A cancellation that is a fixed share of gm cannot follow that, so it was centred between the corners instead. The cross-coupled fingers are 1.035 um in g12 and g23, 1.040 um in g32 and 1.030 um in the other cells, all inside the model bin of 1 to 3 um that holds the 1 um fingers. The extracted core then gives 4.97, 5.24 and 4.29 dB and its cutoff moves by under 0.3 %. runs/gain_attempts.txt holds both attempts.

Header device without a model
-----------------------------

The replica's header was first drawn as a pfet_01v8_lvt of L = 0.15 um, which has no model ("could not find a valid modelname"). The lvt PMOS starts at L = 0.35 um, which the header now uses.

Asleep in the operating point
-----------------------------

The first AC run of the cutoff bench gave an output near 1e-10 V. The bench's en source was a PWL that rose at 1 us, so the operating point, and with it the AC analysis, saw the circuit asleep. The fixture now has a parameter asleep that sets the level of en before its edge, so AC and noise runs are awake from the start and only the wake transient starts asleep. The filter bench now sets en's waveform with alter before its wake transient.

Replica preset without effect
-----------------------------

The replica bench (`signoff sim`, tt) first gave a start-up of 21.7 us against 20 us. The preset pulled one output low while the replica was disabled, but with the header open every node of the replica is at ground anyway, so both sides rose together at enable and the oscillation grew from numerical noise. The preset now holds x1 apart by the whole rail (a long PMOS pulls outp to the rail, an NMOS pulls outn to ground) while repl_en is low, and the loop starts from a large state. In the replica bench (`signoff sim signoff/kanfilt.toml replica`) start-up fell to 1.8 us at tt, 4.9 us at ss_cold and 0.5 us at ff_hot.

Replica dead at the fast corner
-------------------------------

With a 1.5 uA tail in the negative-gm cell the replica stopped after a few periods at ff_hot at code 32 in the replica bench. There the unit gm is 20 uS, since code 32 is far above what the fast corner needs, and the damping it sets outgrew the cell's fixed negative gm. The tail was raised to about 3.7 uA, which keeps the loop running up to code 63 at ff_hot (unit gm 27 uS). Near the final code every corner has a unit gm of 13 to 17 uS, so the amplitude there, and the frequency pull that comes with it, are alike at every corner and are calibrated once at typical.

Regulator oscillating behind a clean main loop
----------------------------------------------

In scratch loop-gain and transient runs of the regulator, the first regulator drove its pass device as a 1:N mirror and returned the Miller capacitor from the rail into the first stage's mirror node. The loop broken at the divider read 96 degrees, yet the regulator oscillated at 40 to 70 MHz with the divider alone as its load. The capacitor closed a local loop (rail, capacitor, mirror node, second stage, pass device, rail) that crossed near 100 MHz, above the mirror-node and gate poles, and a break at the divider does not open it. The capacitor now spans only the pass device with a 10 kohm nulling resistor, and the ldo bench measures both loops, the main one at the divider's sense wire and the local one at the pass device's drain wire, and reports the worse. A break at the pass drain alone also leaves the feed-forward path through the capacitor closed and shows a false right-half-plane pole.

Pass device leaking in sleep
----------------------------

In a scratch sleep transient, a pass device of L = 0.15 um leaked 1.46 uA at ff, 70 C and 1.9 V through drain-induced barrier lowering. At L = 0.18 um it leaks 2.8 nA for each 100 um of width, and the sleep clamps use the same length.

DAC slow to settle after sleep
------------------------------

In a scratch wake transient at ss_cold and code 63 the DAC took 0.48 us to settle, because vtap starts near 1.04 V after sleep and nfet_01v8 switches have almost no overdrive there. The tree now uses nfet_01v8_lvt switches, which settle in 0.1 us.

Offset from a second-stage load of another length
-------------------------------------------------

In a scratch operating-point run, a second-stage load of L = 2 um, tried for more gain, did not match the L = 1 um pbias unit and gave 19 mV of input offset. The load is the unit device again.

Search threshold calibrated on an ideal rail
--------------------------------------------

The search threshold was first calibrated in a scratch run with an ideal rail source in place of the regulator, which gave 517. With the real regulator, whose rail sits about 14 mV below its nominal value, and the final negative-gm tail, the replica ran slower, and the cutoff bench at tt (`signoff sim`) ended at code 36 with a cutoff of 1.033 MHz. The threshold was calibrated again on the whole transistor circuit from the same bench. Code 32 counted 558 at an untrimmed cutoff of 0.967 MHz and one code moves the count by about 9, so the target for 1.000 MHz is 539.5 counts and the threshold, half a code below, is 535. The bench then ended at code 34 with 1.000 MHz. The threshold now lives only in kf_tune, which the filter bench runs itself, and a test checks that no other file sets it.

With the drawn core and the new replica the same calibration gave 527 (code 32 and trim 10 counted 555 at an untrimmed cutoff of 0.958 MHz, filter bench at tt, extracted core). Once the replica carried the core's wiring for each unit cell and 46 base units, code 32 counted 545 at the same untrimmed cutoff, and the threshold is 518. runs/search_tt.txt records the search with it.

Search window too short after a fast decision
---------------------------------------------

In the noise bench at ff_hot (`signoff sim`) the search measured code 32 as fast and tried code 16, which runs much slower, in a window sized from the previous count. The replica did not give 17 edges inside it, the measure failed and the run gave no figure. Each step's window is now 1.8 times the previous count.

Noise sweep ending short of the band
------------------------------------

A noise sweep of ``dec 20 1k 2meg`` ends at 1.995 MHz, because ngspice does not add the stop point, and the integral to 2 MHz then falls outside the data. The noise bench sweeps to 10 MHz, and the measurement refuses a band that ends outside its data instead of extrapolating.

Logic bench
-----------

Icarus 13's ``$isunknown`` returned 1 for any concatenation, even of known bits, so the reset test first failed at every edge. The bench now gathers the outputs into one declared vector and tests that. The bench's replica model first kept oscillating after repl_en fell, so a search started within the leftover half-period saw an old edge count, and the timeout case passed for the wrong reason. The model now stops at once when repl_en falls, and the timeout case checks which step the search had reached. A timeout check whose condition was passed to a task as an argument was read before the search ran. It is now evaluated after the search ends.

Wiring load eight times its estimate
------------------------------------

The first extraction of the drawn core (``make extract``) carried 450, 563 and 553 fF of differential wiring load on the three states, against the 53 to 67 fF that the schematic had estimated. Most of it is coupling between the positive and negative tracks of each pair. The state capacitors are now sized from the extracted load, so every capacitor is a whole number of unit cells that makes up the rest (``WIRING_FF`` in kanfilt/core.py).

Metal-2 notches on the bus
--------------------------

The first DRC of the drawn core found metal-2 spacing errors where a via's own pad met a pad on the same track and left a notch. A via that lands on a 0.3 um track now draws no pad of its own, because the track already encloses it.

Tap contacts at the ends of a strip
-----------------------------------

Magic flagged licon.7 where the first contact of a tap row sat 0.115 um from the end of the row. The contact rows now start 0.3 um in.

N implant flush with the rail tap rows
-------------------------------------

The n implant over each band's rail tap row ended where the row ends, at both ends of both bands, while the kit's rule nsd.5a asks 0.125 um of nsdm around every diffusion and tap that it selects. signoff's DRC does not report it and passed the core. The implant now runs 0.13 um beyond each end of the row, as it does around the lower tap row, and ``make implants``, part of ``make check``, holds the drawn core to nsd.5a. Magic's extraction of the core gives the same devices and parasitic capacitors as before, and DRC and LVS pass (``signoff run signoff/kf_core.toml --only drc,lvs``).

MIM top plate counted twice
---------------------------

A 5.3 um metal-4 pad over each unit's top plate made Magic add 4.8 fF a unit between the plates, about 5 % on every state, because it counts metal 4 over the bottom plate although the top plate shields it. The top plate is now reached by a short column of three via3, which leaves about 0.2 fF a unit.

Floating dummy capacitors
-------------------------

With the dummy MIM units shorted but floating, ngspice found a singular matrix and both gmin and source stepping failed. The dummies are tied to vss through a fifth track in each channel.

Core bench judged on the schematic
----------------------------------

The first core bench took its input common mode from kf_vcm, which has no layout, so signoff judged the row on the schematic. The common mode now comes from the core's own outputs through the driving stage's controlled source in the bench. ``vdb(outp,outn)`` in a meas line gave "no such vector", and the bench now measures ``db(v(outp)-v(outn))``.

Icarus starts once in an ngspice process
----------------------------------------

ngspice starts every d_cosim instance anew at each analysis, and an Icarus simulation can run only once in a process ("This VVP simulation has already run and can not be reused"). The instance of every later analysis then has no ports, and signoff voids the run on the message. A ``reset`` after such an instance hung ngspice in a scratch run. The filter bench therefore copies itself to a second circuit that holds kf_tune, runs the search there, and removes that circuit before AC, noise and the wake transient. The main circuit is never reset, so the held code and trim are written with ``alter`` and read back from the sources before each analysis.

No .if in a deck
----------------

A ``.if`` block in the filter bench made ngspice read the ``.param`` lines in order, and the kit's capacitor and resistor models, which signoff loads before the files that define their parameters, then stopped the run with "Undefined parameter". The bench has no ``.if``.

Time reversal at each logic edge
--------------------------------

With d_cosim's default output delay of 1 ns, each change of a kf_tune output cut the time step, and Icarus, already past that time, stopped with "time reversal". The model's delay is 30 ns, above the largest time step of 20 ns.

Control-language traps
----------------------

ngspice drops quotes, backslashes and commas from ``shell`` lines and takes ``>`` as its own redirection, also inside ``let``, so the bench compares with ``gt`` and builds the second circuit with ``cp`` and ``sed`` lines that need none of them. Vectors made by ``let`` vanish with their plot, so the held code and trim live in control variables. A ``save`` list left from the AC emptied the noise plot, and ``delete all`` now runs before ``.noise``. The control language has no functions, so the steps that the filter bench and the retune deck share, writing the held setting onto the sources and reading it back, and reading the logic's result after the search, are control scripts in tb/ (held_setting.script and logic_result.script). ngspice runs a file by ``source`` as a script of the current circuit when its first line is ``*ng_script``, and a script sees and sets the deck's variables.

HD3 read through the start transient
------------------------------------

The first HD3 measurement took every whole period of its record from t = 0, so the FFT held the filter's start transient and every harmonic sat near -50 dBc, H2 included in a circuit that is exactly symmetric. In the first cut's sign-off run HD3 read -43.0, -42.5 and -50.1 dBc at tt, ss_cold and ff_hot, where the last 8 periods of the same records gave -47.2, -46.5 and -51.8 dBc. HD3 is now taken over whole periods from 10 us after enable. A test tone with a decaying 1 MHz ring and an HD3 of -40.0 dBc reads -34.9 dBc with the old code and -40.0 dBc with the new.

Replica amplitude set by the integrators' compression
-----------------------------------------------------

In the first cut's sign-off run the replica ran at 276, 265 and 209 mV peak differential at the codes that the search found (tt, ss_cold, ff_hot), with its own HD3 near -36 dBc. kf_negative's fixed tail of 3.7 uA, sized to start code 63 at ff_hot, drove every lower code into the integrators' compression, and the frequency pull then moved with the corner. kf_negative is now one cross-coupled unit finger a side on the replica's rail, so its conductance is half the unit gm at every code and corner, and kf_limiter holds the amplitude. The replica bench (``signoff sim``, code 32, trim 10, schematic) then gave 137.5, 126.4 and 124.5 mV peak differential and a replica HD3 of -46.4, -46.5 and -49.8 dBc at tt, ss_cold and ff_hot.

Limiter too soft in weak inversion
----------------------------------

A clamp in weak inversion straight across the state nodes doubled its conductance only every 40 mV a side or so, and the spread of the unit inverter's gm per current over the codes moved the amplitude out of its band (150 to 305 mV peak differential with a clamp 16 times narrower than its diode). kf_limiter now amplifies the swing by a ratio of unit fingers and clamps the amplified swing. A gain of 4 gave 27 to 32 mV a side and a gain of 2 left the integrators' compression in charge at 108 to 135 mV a side. The gain of 3 gives 58 to 71 mV a side at every code, trim and corner that was run (scratch runs of the replica alone on a bench rail, codes 0, 32 and 63).

Limiter pulled low by mismatch
------------------------------

At ss_cold one of 8 mismatch samples of the replica alone (scratch transients, schematic) fell to 69 mV peak differential. The DC offset at x2, amplified by the limiter's gain stage, made the clamp asymmetric. The clamp's gate diode was doubled to 32 fingers, which centres the amplitude in its band, and the lowest of the 8 samples is now 95 mV.

Start-up misread with a coarse time step
----------------------------------------

With a largest time step of 10 ns, scratch runs read the replica's start-up as 35 to 72 us or not at all, because the slicer's edges moved by up to 1 % of a period against a band of 0.5 %. The replica bench limits the step to 2 ns.

Header drop understated
-----------------------

The header's comment gave a drop of 1 mV. Scratch transients of the replica alone on a bench rail (schematic) measured 4 to 7 mV at the replica's 74 to 98 uA near the tuned codes, which slows the replica by about 1.2 %. The search threshold absorbs it, and the comment now gives the measured drop.

Replica trim steps short of the drawn core's
--------------------------------------------

With the drawn core and the new replica, the filter bench (``signoff sim``) found the cutoff at 0.991 MHz at tt and 1.012 MHz at ss_cold but only 0.955 MHz at ff_hot, and 1 of 6 mismatch samples at ff_hot fell to 0.945 MHz. The filter-to-replica ratio at code 32 and trim 10 moved by only 1.7 % between the corners, but it fell a further 2.7 % at ff_hot's trim 00 and rose 1.1 % at ss_cold's trim 11. Scratch runs at every trim value (AC of the extracted core and transients of the replica alone, both on an ideal rail at tt and ff_hot) showed each of the filter's trim steps 0.8 % larger than the replica's. Each trim group of the drawn core carries about 80 fF between its two nodes and 90 fF from each node to the rest, 12 fF a unit cell against 5.5 fF a unit on the state nodes, while the replica's schematic had none on its groups. The replica now carries the core's extracted wiring for each unit cell on its state and trim nodes, between the two nodes of a pair and from each side to ground, and 46 base units in place of 50 with the same groups of 6. The filter-to-replica ratio then stays within 1.0 % over tt at trim 10, ss_cold at trim 11 and ff_hot at trim 00 (scratch runs on an ideal rail at the rail of each corner's search).

Cost of the extracted core
--------------------------

Magic extracts one device for every drawn gate of kf_core, 4,489 in all: 3,822 transconductor gates, 84 dummy gates, 43 switch and decoder devices and 540 MIM units. Simulated as they are, they would make every whole-circuit transient several times slower. ``make extract`` merges the parallel fingers of each device back into one multi-finger device and drops the shorted dummies, which leaves 285 MOSFETs, 362 MIM units and 1,988 parasitic capacitors, against 295 MOSFETs and 362 MIM units in the schematic. The filter bench at tt took 360 s of CPU on the schematic core (``signoff sim --schematic``) and 528 s on the extracted core, both with seven other simulations running on the eight cores.

Filter runs timed out at the crossings
--------------------------------------

The first ``make crossings`` ran beside ``make mismatch-corners`` and a third filter run, each with 8 simulations side by side, so about 18 ran on 8 cores. Every filter run at the crossings passed signoff's limit of 30 minutes for one run and gave no figure. The two targets now run 4 simulations each (``JOBS`` in the Makefile), so together they fill the 8 cores, and the second run gave every figure.


Model cutoff high by the trim groups' wiring
--------------------------------------------

The first model bench (``signoff sim signoff/kanfilt.toml model``) put the model's cutoff 0.7 to 1.1 % above the extracted core's. The model took the core's wiring estimate as holding the wiring of the trim groups that a trim value connects. The extraction shows that the estimate covers only the state nets, and that each connected group's plates carry 104 to 129 fF of their own. The model now adds the group wiring, 12 fF a unit cell, for every connected group, and agrees within 0.47 % at every corner.

Replica read as stopped at ss_cold
----------------------------------

The model bench's replica runs first read the low codes at ss_cold as a stopped replica, since a window of 4 us held a single rising edge of a replica near 0.3 MHz. Codes below 32 now take windows of 12 us, and the frequency comes from half periods where fewer than three rising edges fall in a window.

Replica table too slow for the budget
-------------------------------------

At reltol=1e-4 each of the model bench's four replica runs took 40 s of CPU. The replica decks alone now run at reltol=1e-3, which takes 15 s and moves the frequencies by under 0.05 % (scratch runs at tt).

Coefficient Monte Carlo too wide
--------------------------------

The first ``make monte-carlo`` took a gm sigma of 1.2 to 2.2 % for each cell from its mismatched copies. Each copy's outputs were held only by an AC short, so its offset drove them apart at DC, where the cell's net output conductance is negative. A 1 kohm resistor across the outputs now holds them at DC, and the sigmas are 0.19 to 0.37 %.

Model HD3 11 dB optimistic
--------------------------

The first model, with cubic terms from a cell's DC transfer at a held input common mode, read -58.0 dBc at 200 mVpp against -47.0 dBc from the filter bench. The states' common mode moves with the square of their swing, about 10 mV peak to peak on x1, and each cell that reads a state turns that into a cubic term of 0.9 per V squared against 0.025 with the common mode held. Each state's cubic term and swing-dependent loss now come from a block of its own writers with the common mode free, and ``make dynamic-range`` reads -45.0 dBc against -47.3 dBc from the extracted core alone on the same rail.

Model fault refused as a layout fault
-------------------------------------

The model's planted fault was first a patch to the layout script alone. signoff then found that the extracted netlist was not an extraction of the core's schematic, which is a crash and no catch. The patch now changes the netlist and the layout together, as a designer's slip in the cell's finger count would.

Stock flow broken by the parent make's jobs
-------------------------------------------

``make flow`` first stopped with "No rule to make target 2_1_floorplan.sdc". The project's Makefile runs with eight jobs, which passed into the stock flow's make, and its steps raced. flow/run.sh now clears MAKEFLAGS, MFLAGS and MAKELEVEL and runs the flow one step at a time.

Routed netlist not supplied as a cell
-------------------------------------

A ``[[cell]]`` entry with a ``netlist`` key for kf_tune, which is not a cell of ``[library]``, was not supplied to the sleep deck, and ngspice stopped with "unknown subckt". The sleep deck includes the routed netlist from the project's build folder instead, and signoff supplies the kit's standard cells that it uses.

Fanout count that could not fail
--------------------------------

The flow bench first counted fanout violations with no fanout limit set, so the count could not fail, while the buffered reset net fanned out to 28 pins. The constraints now set a fanout limit of 16, which the flow repaired to.

Slow part without room
----------------------

The logic bench's slow part was first the ss_cold table scaled by 0.9, which on a table from a plain law reached code 63 and raised err. ss_cold already ends near code 56, where one code moves the replica by about 2 to 3 %. The slow part is the ss_cold table scaled by 0.95.

Hold delay cells leaking at the slow corner
-------------------------------------------

With the routed kf_tune in the sleep bench, ``make crossings`` read 3.26 uA of sleep current at ss, 1.9 V and 0 C and 2.94 uA at ss, 1.7 V and 70 C, against 0.094 uA at ff_hot. A supply source of its own showed that kf_tune drew all of it, and a scratch bench of single cells at ss, 1.9 V and 0 C gave 542 nA for sky130_fd_sc_hd__dlygate4sd3_1 against under 0.05 nA for every other cell tried and 0.04 nA for the same cell at ff and 70 C. One pfet_01v8_hvt bin inside that cell fails the kit model's parameter check at the slow corner (negative Dsub and Pclm), which ngspice passes over. The flow's hold repair had placed six of them. The flow now keeps that cell out (DONT_USE_CELLS), hold repair uses the clock delay buffers instead, and the sleep bench reads 0.0097 uA at ss, 1.9 V and 0 C and 0.094 uA at ff_hot (``signoff sim`` of the sleep bench at the crossings and at ff_hot).

Table reader in Icarus
----------------------

The logic bench's first table reader did not compile or printed badly in Icarus 13. An assignment pattern with a default on an unpacked array is refused ("Malformed statement"), so the arrays are cleared in loops. An element of a string array is refused as the first argument of $sscanf, so each field is read into a string of its own. A conditional between string literals of unequal length pads the shorter with spaces, so each case's line is built with an if.

Supply lines of the first drawing
---------------------------------

The first drawing of kf_core ran the rail (0.8 um) and vss (0.65 um) as single met1 lines along the band, fed from its left end, with g33 and gb3 farthest from the feed. signoff's capacitance-only extraction cannot see their 120 and 148 ohm. On signoff's extraction with resistance the core alone read 0.987, 0.981 and 0.990 MHz at tt, ss_cold and ff_hot against 1.025, 1.049 and 1.013 MHz capacitance-only, and its passband gain fell to 3.42 dB at ff_hot, under the core's own 3.77 dB (``make core-resistance`` on that drawing, runs/core_resistance_first_drawing.txt). The rail and vss are now metal 4 straps over the band, 8.1 and 7.9 um wide and about 6 ohm each end to end, fed at both ends, with via stacks down to the met1 lines every 4 um. signoff/kf_core.toml now signs off on the extraction with resistance.

Passband gain raised by the state tracks
----------------------------------------

With the straps in place and the largest cells at the two fed ends (gb3, g23, g12, g21, g32, g33), the extraction with resistance read 5.69, 6.00 and 4.97 dB of passband gain at tt, ss_cold and ff_hot, 0.7 dB above the capacitance-only netlist and over 5.77 dB at ss_cold. In copies of that netlist at tt, shorting every resistor of rail and vss left 5.61 dB, while shorting those of the six state nets gave 5.05 dB. The order had put gb3, which drives x3, and g33, which damps it, at the two ends of the band, so the whole input current ran along 1,000 um of 0.3 um metal 2 (about 420 ohm) and the cells read x3 at different voltages. The cells that drive one state now stand side by side (g12, g21, g23, g32, g33, gb3), and the gain with resistance is within 0.2 dB of the capacitance-only netlist (runs/core_resistance.txt).

Cutoff lowered by the state tracks
----------------------------------

With all state drops to the bus at one place near the left end of the band, the extraction with resistance put the core's cutoff 2.6, 5.5 and 1.2 % below the capacitance-only netlist at tt, ss_cold and ff_hot (scratch ``signoff sim`` of the core bench at the rails of the earlier search). The capacitor current of each state runs along the band's 0.3 um tracks to the drop and then along the bus to the array's columns. The drops now repeat every ten columns of the array. The record of that drawing read 1.4, 4.2 and 0.1 %, but it set signoff's extraction, in which every finger is its own device, against the merged netlist, so it also held the difference of the two device descriptions (see Merged fingers given a wide device's corner shift). On the same devices, wire resistance lowers the cutoff by about 1.4 % at every corner, 1.0 % of it on the state tracks, and the replica sees none of it (runs/core_resistance.txt). Wider state tracks on metal 3 over the band and a drop under every cell are the next step.

Merged fingers given a wide device's corner shift
-------------------------------------------------

The netlists described each transistor of N drawn fingers as one device of w = N um and nf = N. The kit's corner shift of the threshold is a function of the instance's width, so such a device took the shift of a wide transistor, about 15 mV less on the pfet at ss and ff than the 1 um fingers that are drawn. In the finger test (tests/test_fingers.py), 14 fingers of pfet_01v8_lvt 1/0.35 at ss_cold carried 73.6 uA as 14 devices and 8.1 % more as one merged device, and at ff_hot 2.9 % less. Every ss and ff figure of the whole circuit stood on the merged description, and the searched codes with it. Every transistor is now written as one finger's width with nf = 1 and m and mult equal to its finger count, in the schematics, the typed-out netlists and the merged extraction of the core, so the corner shift is a finger's and the mismatch is the whole device's. The test runs in CI.

Code room on per-finger devices
-------------------------------

On per-finger devices the searches ended at code 34 and trim 10 at tt, 57 and 11 at ss_cold, and 17 and 00 at ff_hot (``signoff sim`` of the filter bench at each corner, extracted core), so ss_cold kept only 6 codes to the top and its mismatch samples, which spread about 3 codes, would reach code 60. A move of the base capacitance alone cannot give both ends 8 codes, because one code moves the cutoff about 1.9 % at ss_cold's codes and 1.3 % at ff_hot's. The trim step was raised from 12 to 16 % of the whole state, and the unit gm of the capacitor sizing lowered from 14.96 to 13.98 uS, which makes every state capacitor 7 % smaller. The replica's groups of 9 on 42 base units then stepped it 20.5 % from trim 10 to trim 11 against the core's 18.9 %, and groups of 8 on 40 base units step it 19.0 % (the yield deck at tt without mismatch). The searches now end at code 39 and trim 01 at tt, 51 and 11 at ss_cold, and 16 and 00 at ff_hot, with cutoffs of 0.993, 0.992 and 0.988 MHz. The larger step leaves the ratio error of C2 and C3 against C1 within 1.6 % at every trim value, where it was within 1.5 % (make extract).

Replica trim step short of the new groups
-----------------------------------------

With the core's trim groups sized to 12 % of the whole state, the replica's groups of 6 on 46 base units, with the wiring of the new drawing, moved the replica by 12.5 % from trim 10 to trim 11 at code 32 against 14.4 % for the core (the yield deck at tt without mismatch, ``signoff sim tb/yield.toml spread``). Groups of 7 on 47 base units move it 14.3 %. The search's threshold was then calibrated again at tt from the same deck, where code 32 and trim 10 count 574.1 at a core cutoff of 0.9651 MHz and code 33 counts 564.4. The count for 1.000 MHz is 554.0, and half a code below it is 549.

CI over its time on per-finger devices
--------------------------------------

The first fresh-clone run of ``.ci/run`` after the code map moved took 2,146 s and 213.3 CPU-minutes on an idle machine, against 30 minutes and about 200. The sign-off run of signoff/kanfilt.toml took 1,998 s. Its eleven filter runs (three corners and eight mismatch samples) took 850 to 945 s each, and eight cores run them in two waves. The search's transient took 832 s of the tt run. A copy of that run with KLU as the solver gave the same counts at every step of the search in 470 s, against about 780 s for SPARSE beside it, but KLU refuses .noise. The search circuit alone now solves with KLU, and the main circuit keeps the default solver for AC, .noise and the wake. The core bench on the extraction with resistance took about 11 CPU-minutes a corner, nearly all in its two operating points, and 2.2 with KLU for the same figures, so the core's configurations use KLU. The next fresh-clone run took 1,683 s and 171.2 CPU-minutes, with 1,504 s for signoff/kanfilt.toml and 330 s for signoff/kf_core.toml side by side, and the same codes and trims at the three corners. The run on the final commit took 1,408 s and 146.1 CPU-minutes with the same figures. With the retune's logic cases and the far-temperature AC the fresh-clone run took 1,655 s and 167.2 CPU-minutes, and 1,363 s and 140.1 CPU-minutes on the final commit. The test step took 142 s, most of it the logic bench, which each of its tests runs in full in about 7 s.

Threshold on per-finger devices
-------------------------------

With every finger its own device and before the code map moved, the yield deck at tt without mismatch (``signoff sim tb/yield.toml spread`` at code 32 and trim 10) gave the same count as before, 574.1 at a core cutoff of 0.9651 MHz, and the threshold stayed 549. With the new capacitors and replica the same deck at code 30 and trim 10 counts 532.7 at a core cutoff of 0.9933 MHz, and code 31 counts 523.4 at 1.0106 MHz. The count for 1.000 MHz is 529.0, and half a code below it is 524, the threshold of kf_tune.

Yield split by cause
--------------------

Eight filter runs with mismatch gave a cutoff sigma of 2.03 % at ss_cold, which pointed at the replica. Thirty samples a corner on short runs (``make yield``, runs/yield_before.txt) split it. Mismatch in the DAC and the regulator moves the rail by about 1.8 codes' worth, which moves replica and core alike and cancels in the search, so each term is taken against the nominal moved by the sample's own rail. The core's cutoff at a fixed setting gave 1.15 % at ss_cold and 0.80 % at ff_hot, the rounding to whole codes 0.51 and 0.39 %, and the replica only 0.39 and 0.25 %, for a predicted sigma of 1.17 and 0.81 %. The replica was therefore not grown. After the revision of the core and replica the same target gave 1.62 % at ss_cold and 1.12 % at ff_hot (runs/yield.txt), with the core's term at 1.34 and 0.86 %. The layout changes the order of the devices and so which draw each device takes, which is one reason two records differ; with 30 samples a sigma is itself known to about 13 %. The core's term is the one to act on, and that work is still open. On per-finger devices and the new code map, 60 samples a corner gave a predicted sigma of 1.19, 1.73 and 0.98 % at tt, ss_cold and ff_hot, with the core's term at 0.99, 1.42 and 0.75 % (runs/yield.txt). The record now states the root-sum-square of the three terms with its 90 % interval and the mean error across parts as the systematic term, because the sigma of the sum carries a chance covariance of independent terms.

Held setting ending the retune's transient
------------------------------------------

Each part of the retune record is an ngspice process of its own, so kf_tune starts from reset there and the setting that an earlier part held must be put back. The wrapper rtl/kf_tune_cosim.sv sets it by ``force`` and ``release`` on the setting and done registers, as the always-on flip-flops keep it on the chip. The forced done reached the bench's ``stop when v(done)`` and would end the transient before the retune began. The wrapper therefore passes done on only after the logic has answered the request.

Retune bench reports
--------------------

Three faults of the first retune cases were in the bench, not in kf_tune. Icarus made a conditional between two string literals a packed vector padded to the longer one, so names and shifts printed with stray spaces, and the bench now assigns such text to a string first. The lowest and highest codes that a retune counted were compared as the unsigned 6-bit code against an int of -1, so the highest stayed -1 and the railed case failed, and the code is now cast to int. The window count was read after the full search on the same table had added its own windows, and the retune's count, done and err are now kept before that search. The patch of the planted unknown-output fault applied only with fuzz after the reset case grew, and both planted patches were given fresh context.

Rail slope attempts
-------------------

The rail is flat in temperature, so a code held from 0 to 70 C moved the cutoff +5.3 % at tt, +15.9 % at ss_cold and -12.1 % at ff_hot on the single-band core, and moves it +5.4, +16.9 and -11.9 % on the two-band core (``make rail-slope``, runs/rail_slope.txt). The aim was a slope near -0.8 mV a degree, zero near 27 C, that keeps a held code within 2 %. The kit's resistors give tc1 of 0.51e-3 a degree for res_high_po, 0.89e-3 for res_generic_po and 1.42e-3 for res_generic_nd, read from the models and checked by one-resistor sweeps. res_generic_pd and res_iso_pw give currents in steps of about 4 % in ngspice and were not used. Each attempt was recorded by the same target at each corner's code nearest 1 MHz, with the extracted core and the other blocks as schematics.

The first attempt put the divider's lower half in n+ diffusion 1 um wide under the poly upper half, which lowers the rail about 0.45 mV a degree for each volt of rail (runs/rail_slope_attempt1.txt). At 0.42 um the diffusion's width shift cancelled its sheet change over the corners while the poly moved 11 %, so the width is 1 um. The diffusion's junction capacitance lagged the tap about 10 degrees at 2 MHz and lowered the regulator's margin to 55.4 degrees at ff_hot, and 0.4 pF across the upper half brought it back to 66.7. The held code moved +6.2 % at ss_cold. The second attempt kept the poly divider and injected into the tap a current of PTAT less CTAT from a bipolar core of one pnp against eight, whose slope is a ratio of poly resistors and so is the same at every code and corner, -0.75 to -0.80 mV a degree (runs/rail_slope_attempt2.txt). Its first mirrors left the forcing device 0.16 V of drain voltage and gave 7 mV of offset, and wider mirrors fixed it. Its first constant part, an amplifier and a current source from vref, could not lift the sink's gate, and kf_ldo has no vref pin, so a follower inside the block at the pair's own current density now puts one base-emitter voltage across a poly resistor. It moved +2.7 % at ss_cold and cost 7.2 uA. The third attempt joined the diffusion half and a smaller injection and moved +2.2 % at ss_cold and +2.1 % at ff_hot (runs/rail_slope_attempt3.txt).

Every attempt moved 6.7 to 16.3 % at the crossings of passives against transistors, and the flat rail's -1.55 % at ff with passives high became +6.7 to +10.6 % with a slope. The slope that holds the gm at a fixed code is not the same at every corner, as first planned. It runs from about -1.3 mV a degree at ss with passives low through -1.0 at ss_cold, -0.7 at tt and -0.6 at ff_hot to about +0.1 at ff with passives high, because it depends on how far the rail stands above the inverters' thresholds. No fixed slope meets the aim, the flat rail stays, and the retune and the full search carry the drift (runs/retune.txt). The aim stays open in signoff/pending with these figures.

Four times the pfet gate area
-----------------------------

The core's own mismatch was the largest term of the cutoff's spread after the search, and the pfet stack carried 80 to 87 % of a finger's gm variance (10.89 mV um for the pfet against 5.456 mV um for the nfet). Each finger's stack is now twelve 2 / 0.35 devices instead of six 1 / 0.35, the same W / L at four times the gate area, and every inverter of core and replica (kf_gm, kf_negative, kf_limiter, kf_vcm) takes the new finger, which kanfilt/cells.py types out. A finger's gate load at the trip point, by AC at the searched rails, rose from 29.5 to 60.3 fF at tt (55.7 fF at ss_cold, 62.6 fF at ff_hot), and the sizing takes 65 fF with the finger's gate and drain wiring. The MIM bases fell from 68, 85 and 61 units to 64, 74 and 35 units, while the trim groups of 13, 18 and 17 units stay at 16 % of each whole state.

The twelve-device stack has about three quarters of the old stack's go / gm (gm / go of 114.7 against 85.8 at 1.2 V and tt), so the cross-coupled fingers' old widths over-cancelled the loss. On the schematic core bench at the searched rails the old widths gave 5.29, 5.56 and 4.68 dB at tt, ss_cold and ff_hot. Every width 10 nm narrower gave 4.87, 5.11 and 4.31 dB, and 5 nm narrower in g12, g21 and g23 with 10 nm in g32, g33 and gb3 gave 4.93, 5.17 and 4.36 dB, which centres the gain between ss_cold and ff_hot and is kept. The cell record (``make cell-record``, runs/cells.txt) gives every cell a common-mode gain of 0.41 to 0.44 and an excess phase of 0.36 to 0.41 degrees at 1 MHz at the three corners, on the schematic cell.

The replica's cells take a cross-coupled width of 1.02 um, the width of the core's damped cells. With the core's default of 1.03 um its amplitude rose from 137 to 157 mV at tt and its HD3 fell to -45.6 dBc at ss_cold. Its wiring per unit cell follows the new extraction (4.7 fF between the state nodes and 11.1 fF from each to the rest, 3.4 and 5.3 fF on the trim groups), and its base went from 40 to 36 units with groups of 8 to take out its own added gate load. The core's cutoff against the replica's, at each corner's searched setting without mismatch (``signoff sim tb/yield.toml spread``, extracted core), moves from tt by +0.19 % at ss_cold and -0.15 % at ff_hot with 36 base units. Trials with 37 and 34 base units, at the searched settings of their time, moved it by -0.19 and -1.49 % and by -1.57 and +0.25 %. The replica bench then reads an amplitude of 137, 136 and 126 mV, HD3 of -46.5, -45.8 and -49.4 dBc and a start-up of 2.8, 3.2 and 0.5 us at tt, ss_cold and ff_hot (``make regulator``, runs/regulator.txt, schematic replica with the extracted core of the drawing in use).

Spread after the search, three attempts
---------------------------------------

The aim is a predicted sigma of the cutoff after the search under 1.2 % at tt, ss_cold and ff_hot, 60 samples a corner by ``make yield``. Its three terms are the core's cutoff at a fixed setting, the replica's frequency and the rounding to whole codes. The rounding is one code step over the square root of 12, and the specification fixes the code at 6 bits over 1.00 to 1.45 V, so at ss_cold, where a code moves the cutoff about 2.1 %, it stays near 0.6 %. With the replica's 0.39 % beside it, the core's term had to fall under about 0.9 % at ss_cold.

Each record predicts the search from the merged extraction of the core with the other blocks as schematics. The first attempt, four times the pfet gate area (Four times the pfet gate area), took the core's term at ss_cold from 1.42 to 1.05 % and the sigma to 1.29 % (runs/yield_attempt1.txt, first two-band drawing).

The second doubled the replica in a scratch tree, ten fingers a side, 72 base units with trim groups of 16, two kf_negative and two kf_limiter cells, and the header and preset devices doubled. Its term at ss_cold fell from 0.39 to 0.26 %, as the square root of two predicts, but the core's term read 1.21 % on that run's samples against 1.05 % on the first record's for the same core, which is within the 90 % interval of a sigma from 60 samples, and the sigma was 1.50 % (runs/yield_attempt2.txt). It ran at tt and ss_cold only, since the replica alone could not bring ss_cold under the aim.

The third gave every inverter finger's nfet 1.4 / 5.04 instead of 1 / 3.6, twice the gate area at the same W / L, with the replica doubled as in the second. By the kit's mismatch coefficients the nfet carried about 37 % of a finger's threshold variance after the pfet grew. A finger's gate load at the trip point rose from 60.5 to 79.1 fF at tt (74.3 fF at ss_cold and 81.5 fF at ff_hot), and the sizing takes 84 fF. The longer nfet gives a finger 3.0 % more gm at tt (5.0 % at ss_cold and 1.3 % at ff_hot), so the unit gm that sizes the states rose from 13.98 to 14.40 uS. The MIM bases went from 64, 73 and 31 units to 65, 70 and 19 units, with trim groups of 14, 19 and 18. The drawing follows the new finger and is 965 by 227 um, and DRC and LVS passed (``signoff run signoff/kf_core.toml --only drc,lvs`` in the scratch tree). The ratio errors of C2 and C3 against C1 reach 1.09 % (C3 at trim 00). Without mismatch the core against the replica moves from tt by -0.25 % at ss_cold and +0.08 % at ff_hot, and the searched codes become 50 at ss_cold and 20 at ff_hot. The record reads a sigma of 0.64, 0.93 and 0.48 % at tt, ss_cold and ff_hot, a root-sum-square of 0.68, 0.95 and 0.56 % (90 % intervals up to 0.80, 1.12 and 0.66 %), and a core's term of 0.46, 0.71 and 0.35 % (runs/yield.txt).

The third attempt meets the aim at every corner and is the product. Its record was made in a scratch tree on the same sources before they were adopted, and it was not run again. The threshold was calibrated again at tt by its rule, the count at 1.000 MHz less a quarter of a code. The record's nominal part counts 529.92 at code 40 with the core at 1.00222 MHz and 521.83 at code 41 with 1.01775 MHz, which gives 529.1. 528 lies 1.1 counts, 0.2 % of frequency, under it, and the record's systematic term at tt is -0.14 %, so the threshold stays at 528. Without mismatch the yield deck counts 528.02 at ff_hot's code 20, and the filter bench's transistor search ends at code 19 there, with the cutoff at 0.993 MHz, since a count within a fraction of one count of the threshold goes either way between two decks. Either code keeps the cutoff within 1 % at ff_hot, and moving the threshold by one count would only put another corner on such an edge, so signoff/kf_core.limits.toml takes the rail of code 19 at ff_hot. The ratio errors of C2 and C3 against C1 were left at up to 1.09 %. They come from the trim groups in whole units, 14, 19 and 18, which are 2.6 % short, 1.4 % short and 0.8 % long of their targets. Groups of 15, 20 and 19 would put C3's group 2.0 % long against C1's instead of 3.5 %, at a trim step of 16.7 % instead of 16 %. That was not tried, since every record of this drawing would have to be made again.

Search transient slow on the new stacks
---------------------------------------

The filter bench's search on the schematic core took 1,355 s for 183 us at tt with the new finger against 283 s for 199 us with the old one, while the core alone and the replica bench took only 1.8 to 1.9 times as long. The search circuit solves with KLU, which needed 36,340 Newton iterations for the first 12 us against 9,268 for SPARSE on the same circuit and 10,876 for KLU on the old finger. An absolute tolerance of 10 pA instead of 1 pA brought KLU to 12,188 iterations, and on the extracted core KLU is then about 1.5 times faster than SPARSE. The search also runs at reltol 1e-3, set after the search circuit is sourced, which halves its time points and counts the same as 1e-4 or one count more in each window (534, 449, 414, 467, 498, 516 and 525 against 533, 448, 414, 466, 498, 515 and 524 at tt). The spread deck counts its replica at the same tolerance, so the threshold calibrated there holds for the search. The main circuit keeps its own options, since each circuit of an ngspice process keeps its own. A first try that appended the option to the search circuit from a shell line of the deck left the file unchanged, so the option is set by the control section instead. The first fresh-clone run of ``.ci/run`` on the two-band core took 1,700 s and 179.1 CPU-minutes on an idle machine, with 1,571 s for signoff/kanfilt.toml. After the core bench's operating point began at gmin stepping, it took 1,647 s and 165.9 CPU-minutes, with 1,507 s for signoff/kanfilt.toml, which still sets the time.

Threshold on the redrawn core
-----------------------------

With the redrawn core and replica, the yield deck at tt without mismatch (``signoff sim tb/yield.toml spread``) counts 536.9 at code 31 and trim 10, where the core's cutoff is 0.9961 MHz, and 527.1 at code 32 (1.0139 MHz). The count for 1.000 MHz there is 534.6, and half a code below it is 530. With 530 the filter bench (``signoff sim`` at the three corners, extracted core) ended at code 40 and trim 01 with 0.995 MHz at tt, but its last window at ss_cold counted 530 at code 51, a count equal to the threshold is fast, and the search kept code 50 with 0.981 MHz. At code 40 and trim 01, where the search at tt ends, the same deck counts 532.5 at 0.9953 MHz and 524.2 at code 41 (1.0109 MHz), so the count for 1.000 MHz there is 530.0, 0.9 % under the count at trim 10. Half a code below that is 526, which would make code 32 at trim 10 slow (527 in the search) and end the search at tt at code 32 and trim 10 with 1.014 MHz. The threshold is 528, which keeps trim 01 at tt and stands 2 counts under the count for 1.000 MHz at tt's last step. These runs were made on the first two-band drawing. The filter bench then ended at code 40 and trim 01 with 0.995 MHz at tt, code 51 and trim 11 with 1.002 MHz at ss_cold, and code 19 and trim 00 with 1.000 MHz at ff_hot. On the drawing in use the threshold was kept, and the searches of ``make retune-record`` end at the same codes and trims with 0.996, 1.003 and 1.001 MHz (runs/retune.txt).

Two bands
---------

The twelve-device finger is 2 um wide where the six-device finger was 1 um, so the cells' fingers laid in one band would have run about 1,450 um. The core is drawn in two bands instead, g12, g21, g23 and g32 in the upper band of 733 um over the array of x1 and x2, and gb3 and g33 in the lower band of 717 um over the array of x3, which makes the core 965 by 224 um. The columns of x1 run from under g12 to 214 um beyond the upper band's left end, where the band's tracks are extended on metal 3 to reach them, so g12 drives its farthest x1 column over about 215 um of 1.2 um track. The bands are longer than the 530 um first planned because of the wider finger. The state tracks run on metal 3, 1.2 um wide, each pair between vss shields, and every column of a state's array drops into the band above it, so each cell reaches its state where it stands. The dummies stand 0.64 um from their groups, the gap between the blocks inside a group, where they stood 2.25 um away. The rail and vss straps of the two bands are joined on metal 5 at both ends. ``make extract`` gives 538, 900 and 1,463 fF of differential wiring on the three states on the drawing in use, ratio errors of C2 and C3 against C1 within 0.59 % at every trim value (C3 at trim 11), and both sides of every state within 10 fF (``make balance``). DRC is clean and LVS matches in ``signoff run signoff/kf_core.toml``. The two planted faults of the layout, g23 drawn with g32's finger count and a self-loaded cross-coupled inverter, were written again against the new drawing.

Wire resistance of the redrawn core
-----------------------------------

``make core-resistance`` sets the per-finger extraction with wire resistance against the same extraction without it, at each corner's searched rail and trim. The aim is 0.3 % in cutoff and 0.1 dB in gain. The single band with six-device stacks lowered the cutoff by 1.64, 1.37 and 1.64 % at tt, ss_cold and ff_hot (runs/core_resistance_single_band.txt).

The first drawing of two bands, with the state tracks on metal 3 and a drop at every column, lowered it by 1.13, 0.76 and 1.13 % (runs/core_resistance_attempt1.txt). Scratch runs of its tt extraction with the resistors of one group of nets scaled down gave back 0.35 % on the state nets and 0.26 % on rail and vss, both at a thousandth, and 0.36 % on the inner nodes of the pfet stacks at a tenth. The tracks were no longer the main term, and the rest lay in the cells themselves.

The second attempt put a metal 1 contact on every finger of each drain row with metal 1 straps along both rows of the pmos and nmos strips, five p diffusion contacts in the drain row and six in the source row where there were three, three n diffusion contacts where there were two, contacts to the rail and vss lines every 0.5 um and supply stacks to metal 4 every 2 um. It read 1.02, 0.68 and 1.03 % (runs/core_resistance_attempt2.txt).

The third attempt, the drawing in use, puts the signal groups on a grid of their own with the rungs at half the pitch, so 0.33 um of p diffusion lies between rungs where there was 1.01 um, and doubles rail and vss on metal 5 along each band, joined between the bands by five more pairs of 6 um metal 5 straps. It reads 0.85, 0.52 and 0.85 % and lowers the gain by 0.011, 0.009 and 0.013 dB (runs/core_resistance_attempt3.txt). With each finger's nfet at 1.4 / 5.04 on the same drawing and the core bench's single sweep, ``make core-resistance`` reads 0.85, 0.53 and 0.84 % and 0.012, 0.009 and 0.013 dB (runs/core_resistance.txt). Its capacitance-only cutoff at tt rose from 0.99486 to 0.99570 MHz. DRC, LVS and the side balance hold, and the planted layout faults still apply. The common-mode groups keep 1.01 um of diffusion between rungs, and the split of the remaining 0.85 % was not run on this drawing.

The cutoff's aim of 0.3 % is missed after three attempts and stays in signoff/pending with the third attempt's figures. The gain's aim is met at every corner. The next steps are the common-mode groups on the signal groups' grid and a shorter diffusion path in each stack.

Tracking across the passives' corners
-------------------------------------

With the nfet of 1.4 / 5.04 and the replica doubled, ``make crossings`` ends the search at 1.023 MHz at ss with passives low (code 41, trim 11) and at 0.971 MHz at ff with passives high (code 38, trim 00). The first two-band drawing with the nfet at 1 / 3.6 ended at 1.035 and 0.978 MHz there, and the single band with six-device stacks at 1.008 and 0.988 MHz. The spread deck without mismatch at those settings (``make tracking``, runs/tracking.txt, extracted core with the other blocks schematic) reads the core's cutoff against the replica's frequency as 1.0705 with passives low, 1.0114 with passives high and 1.0374 at tt, 3.2 % above tt's ratio and 2.5 % below it, so the search's error at those crossings is the replica's tracking and not the rounding. At ss, 1.7 V and 0 C with code 41 and trim 11 the ratio is 1.0707 with the capacitors low and the resistors high, as with both low, so the capacitors' corner carries it and the resistors' hardly any. The same record at tt with the resistors high and the capacitors first high and then low parts the two sensitivities. A unit MIM cell of 7 um goes from 119.1 to 88.0 fF between those corners, by the kit's area and perimeter terms, and the core's cutoff moves by 0.83 times that change in logarithm (0.8889 to 1.1418 MHz) and the replica's frequency by 0.73 times (0.8685 to 1.0840 MHz). The replica thus carries more of its state capacitance outside the MIM than the core, whose states hold their wiring and gate loads against MIM bases of 65, 70 and 19 units. At ss_cold, with capacitors high, and at ff_hot, with capacitors low, the transistors' corner moves the other way and the replica's base of 72 units was chosen to hold those two corners, which hides the difference there. The fix is to match the replica's MIM share to the core's rather than to fit the base count at two corners, and no attempt at it has been made yet. The stretch row stays in signoff/pending until then. The README had carried the single band's crossings record as the two-band core's, because that record was not run again on the new core before the documents were written. The crossings were run on the first two-band drawing before this was found.

Floating shield piece
---------------------

The two-band drawings left a piece of the metal 3 shield, 2.57 by 0.5 um between two cuts where crossovers pass, without a via to the vss strap, because every stitch position on it fell in a hole of the strap. The extraction held it as a node that only capacitors touched, 0.26 fF to outp, 0.32 fF to x2n and less to the rest. Its operating point was singular, ngspice fell back to a transient operating point, and the ldo bench's Miller loop then had no crossover at any code and load, at the three corners (runs/regulator.txt as first recorded on the two-band core) and at the six crossings. A short shield piece now takes one stitch wherever it fits, or is left out, and the merged extraction fails on any node that no device or port touches (tests/test_extracted.py). With the piece gone the ldo bench at tt measured the Miller loop again (``signoff sim signoff/kanfilt.toml ldo --corner tt``). The core's records of this drawing (core resistance, retune, crossings and the search) were made with the piece present and not run again, since it carried under 1 fF.

Regulator margin unmeasured with the doubled replica
----------------------------------------------------

With the replica doubled, ``make crossings`` found no crossing of unity in the regulator's Miller loop at ff, 1.7 V and 70 C, at code 63 with the core and the replica as load, and the ldo bench counts that as a failed measurement, so the margin row went unmeasured at that crossing. The same case read 146 degrees at 22.9 MHz with the single replica, and with the core alone as load it reads 130 degrees at 33.8 MHz. At code 63 the rail stands 271 mV under vdd there, and the added replica current pushes the pass device further toward the triode region. A scratch copy of that run's deck that prints the loop's magnitude (``signoff sim tb/crossings.toml ldo --corner ff_low_hot``, code 63 alone) reads at most 0.985 between 10 kHz and 1 GHz with both loads, against 1.31 with the core alone and 5.21 with the divider alone, so the Miller loop's gain stays under unity over the whole sweep there. The bench counts any loop without a crossing as a failed measurement, and it does not yet tell such a loop from one that crosses outside its sweep. The eight other cases at that crossing and every case at the other crossings and corners were measured, and the main loop there keeps 91.8 degrees. signoff/pending lists the row.

Sign-off time with the doubled replica
--------------------------------------

The fresh-clone run of ``.ci/run`` on the commit that took the third yield attempt into the product passed both configurations with SIGNOFF PASS, but took 1,874 s and 182.5 CPU-minutes, over the 30 minutes. signoff/kanfilt.toml took 1,718 s, 1,323 s of it in its rows and 394 s in its planted faults, and signoff/kf_core.toml 352 s beside it. The replica bench took 478 to 508 s at each corner with the doubled replica and started only once the eleven filter runs had freed their places, so it ended the rows at 1,303 s. The faults then waited on the regulator's Miller fault, whose ldo runs at the three corners took 394 s on two places. The replica and ldo decks now ask for KLU, as the filter bench's search circuit already did. At tt on an idle machine the replica bench took 311 s against 415 s with the default solver and the ldo bench 138 s against 187 s, with every figure the same to five digits or more. The filter bench's own circuit stays on the default solver, since ngspice runs no noise analysis with KLU. A fresh-clone run with KLU in the filter deck as well failed every filter row on that error. A scratch run of the filter bench with KLU had seemed to agree to six digits, because its folder still held the noise record of the earlier run and its log's error was not read. The next fresh-clone run, with KLU in the replica and ldo decks alone, passed both configurations with SIGNOFF PASS in 1,531 s and 168.8 CPU-minutes, with 1,400 s for signoff/kanfilt.toml (1,139 s of rows and 260 s of faults) and 375 s for signoff/kf_core.toml, and every figure of the rows the same to the digits that the documents give. runs/regulator.txt and runs/regulator_crossings.txt were made with the default solver and not run again.

Operating point of the resistive core at ss_cold
------------------------------------------------

On the extraction with wire resistance, the core bench at ss_cold spent more than 20 minutes in source stepping for its operating point with KLU and the default absolute tolerance of 1 pA. With 10 pA it converged in 9.5 minutes, and the run with the default tolerance was stopped unfinished, so signoff/kf_core.toml and the two configurations of ``make core-resistance`` set abstol=1e-11 with KLU. A later fresh-clone run of ``.ci/run`` on the two-band core failed: the core bench's first operating point at tt took 25 minutes, and the runs at tt and ff_hot reached signoff's time-out of 30 minutes. The same inputs had passed in an earlier run with 1,110 s for the three corners. Each operating point began with the direct Newton iteration, which never converged on this extraction before gmin stepping took over. With noopiter the operating point starts at gmin stepping, and the same sign-off of signoff/kf_core.toml took 510 s for its rows (805 s in the next fresh-clone run beside signoff/kanfilt.toml), with the gain the same to 1e-8 dB and the cutoff within 0.002 % (0.98729 against 0.98731 MHz at tt). The two configurations of ``make core-resistance`` take the same option, and runs/core_resistance.txt was made before it and not run again.

The next fresh-clone run on the same inputs failed again, with the core bench at ff_hot unfinished after 30 minutes. On this machine alone the same run took 202 s, 180 Newton iterations of dynamic gmin stepping for each of its two operating points and about 0.5 s for each frequency. Each ngspice process on this extraction holds 3.9 to 4.7 GB, and one run at ss_cold beside twelve other simulations on the 8 cores took over 16 minutes, so the operating point's time rises steeply with the load that the whole-filter runs put on the machine beside it. The direct iteration with 500 iterations allowed still did not converge, and a gmin factor of 3 or 100 took 208 and 281 iterations against 180 at the default of 10, so the operating point itself was left as it was. The core bench now sweeps once, 37 linear points from 10 kHz to 1.09 MHz, so each corner needs one operating point instead of two. At ff_hot that run took 95 s against 202 s, with the gain the same and the cutoff 0.016 % lower (0.99102 against 0.99118 MHz), which is the straight line between points 3 % apart.
