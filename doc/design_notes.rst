Design notes
============

Each failure met while building kanfilt is kept here with its cause and its fix. Every figure here comes from the schematic, at the corner named, from the run that each note names.

Core passband gain 1.1 dB low
-----------------------------

The first core, with self-loaded and cross-coupled common-mode inverters of equal size, gave 3.66 dB of passband gain at tt against 4.77 dB by design. The output conductance of the inverters (gm/go is 55 to 110 for the unit finger) was left uncancelled and damped the two lossless integrators. The cross-coupled fingers were made 3 % wider than the self-loaded ones, so their extra negative conductance cancels the output conductance at typical. The core then gave 4.85 dB at tt, 4.93 dB at ss_cold and 4.29 dB at ff_hot (scratch AC runs of the core on an ideal rail at the rail and trim that each corner needs).

Header device without a model
-----------------------------

The replica's header was first drawn as a pfet_01v8_lvt of L = 0.15 um, which has no model ("could not find a valid modelname"). The lvt PMOS starts at L = 0.35 um, which the header now uses.

Asleep in the operating point
-----------------------------

The first AC run of the cutoff bench gave an output near 1e-10 V. The bench's en source was a PWL that rose at 1 us, so the operating point, and with it the AC analysis, saw the circuit asleep. The fixture now has a parameter asleep that sets the level of en before its edge, so AC and noise runs are awake from the start and only the wake bench starts asleep.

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

The search threshold was first calibrated in a scratch run with an ideal rail source in place of the regulator, which gave 517. With the real regulator, whose rail sits about 14 mV below its nominal value, and the final negative-gm tail, the replica ran slower, and the cutoff bench at tt (`signoff sim`) ended at code 36 with a cutoff of 1.033 MHz. The threshold was calibrated again on the whole transistor circuit from the same bench. Code 32 counted 558 at an untrimmed cutoff of 0.967 MHz and one code moves the count by about 9, so the target for 1.000 MHz is 539.5 counts and the threshold, half a code below, is 535. The bench then ended at code 34 with 1.000 MHz. A test holds the search decks and kf_tune to the same value.

Search window too short after a fast decision
---------------------------------------------

In the noise bench at ff_hot (`signoff sim`) the search measured code 32 as fast and tried code 16, which runs much slower, in a window sized from the previous count. The replica did not give 17 edges inside it, the measure failed and the run gave no figure. Each step's window is now 1.8 times the previous count.

Noise sweep ending short of the band
------------------------------------

A noise sweep of ``dec 20 1k 2meg`` ends at 1.995 MHz, because ngspice does not add the stop point, and the integral to 2 MHz then falls outside the data. The noise bench sweeps to 10 MHz, and the measurement refuses a band that ends outside its data instead of extrapolating.

Logic bench
-----------

Icarus 13's ``$isunknown`` returned 1 for any concatenation, even of known bits, so the reset test first failed at every edge. The bench now gathers the outputs into one declared vector and tests that. The bench's replica model first kept oscillating after repl_en fell, so a search started within the leftover half-period saw an old edge count, and the timeout case passed for the wrong reason. The model now stops at once when repl_en falls, and the timeout case checks which step the search had reached. A timeout check whose condition was passed to a task as an argument was read before the search ran. It is now evaluated after the search ends.
