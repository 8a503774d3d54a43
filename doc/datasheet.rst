kanfilt datasheet
=================

Description
-----------

kanfilt is a third-order 1 MHz Butterworth low-pass Gm-C channel filter for the baseband of a duty-cycled 2.4 GHz receiver, on SKY130 at 1.8 V. Its transconductors are balanced CMOS inverter cells whose gm is set by their own supply, a regulated tuning rail. Once after power-up, a replica oscillator built from the same unit cells and a binary search in logic find a 6-bit rail code and a 2-bit capacitor trim that put the cutoff at 1.00 MHz. The code is then held in flip-flops on vdd. On each wake only the regulator and the filter settle, and no tuning loop runs while the receiver is awake.

The filter is the orthonormal state-space realisation of T(s) = 0.5/(s^3+2s^2+2s+1). The output is the first state, so the passband gain is 1/c1, 4.77 dB by design.

Block diagram
-------------

::

   vref 1.2 V --> kf_dac --vtap--> kf_ldo --rail 1.00-1.45 V--+--> kf_core --> outp, outn
                  6-bit string     gain 2,                      |    inp, inn --^      ^ trim[1:0]
                    ^ code[5:0]    power gate                   +--> kf_vcm --> vcm
                    |                                           +--> kf_replica --> kf_slicer --> repl_clk
               kf_tune <-- clk 32 MHz                                (search only)                    |
                    +--> repl_en, trim[1:0]                                                           |
                    <-----------------------------------------------------------------------------------+
   en --> kf_bias, kf_ldo, kf_dac (sleep when low)

Pins
----

The analog part is the subcircuit kf_top (cir/kf_top.spice). The search logic kf_tune (rtl/kf_tune.sv) sits beside it on vdd.

.. list-table:: kf_top
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
     - supply and ground
   * - vref
     - input
     - 1.2 V
     - reference for the DAC and the bias
   * - en
     - input
     - vdd logic
     - 1 wakes, 0 sleeps
   * - repl_en
     - input
     - vdd logic
     - replica and slicer on, during the search only
   * - code[5:0]
     - input
     - vdd logic
     - rail code, rail = 0.991 V + code x 6.98 mV at tt with the core as load
   * - trim[1:0]
     - input
     - vdd logic
     - capacitor trim, 00 connects all three groups (slowest), 11 none (fastest)
   * - inp, inn
     - input
     - vcm +/- 50 mV
     - differential input
   * - outp, outn
     - output
     - vcm +/- 87 mV
     - differential output, at 200 mVpp of input in the passband
   * - vcm
     - output
     - 0.50 to 0.72 V
     - the core's common mode, for the driving stage's common-mode loop
   * - repl_clk
     - output
     - vdd logic
     - replica clock to kf_tune

.. list-table:: kf_tune
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 32 MHz clock, gated inside the block so that it reaches the registers only while a search or retune runs or a request is pending
   * - rst_n
     - input
     - asynchronous reset, low active, sets code 32 and trim 10
   * - en
     - input
     - a low level aborts a running search or retune, which then restores the previous code and trim and raises err
   * - start
     - input
     - a search begins on the first clock edge that sees start and en high while none runs
   * - track
     - input
     - a retune of the held setting begins on the first clock edge that sees track and en high and start low while none runs, and done is high. With done low, err rises at once and nothing else changes.
   * - repl_clk
     - input
     - the replica clock, synchronised in two stages
   * - code[5:0], trim[1:0]
     - output
     - the held setting, to kf_top
   * - repl_en
     - output
     - high while a search or retune runs, to kf_top
   * - busy, done, err
     - output
     - search or retune running, ended with a code inside the range, ended at a railed code, beyond the retune's reach, without a replica clock, by abort or on a refused track request

Search sequence
---------------

The receiver's controller wakes the filter (en high), then raises start and en of kf_tune while clk is high. kf_tune enables the replica and waits 768 clock periods (24 us) and 16 replica periods. It then searches the 8-bit setting {trim, code} from 10_100000, most significant bit first. Each step sets a trial setting, waits 8 replica periods, and counts the 32 MHz clock over the next 16 periods in a 12-bit saturating counter. A trial bit is kept while the count exceeds THRESHOLD, which is the count that puts the filter at 1.000 MHz at typical less about a quarter of a code, so the search ends between three quarters of a code below 1.000 MHz and a quarter above. The first two steps choose the trim at code 32. A trim of 10, 11 or 01 was kept on a slow count at code 32 with that trim, so that count also sets code bit 5 and the search goes on with bit 4, in seven windows. Trim 00 was never counted at code 32 and takes a window of its own for bit 5, in eight windows. A search with no replica edge for 4096 clocks, or one aborted by en low, ends with err and restores the previous setting. A search that ends at code 0 or 63 holds that code and raises err, because the rail is then at its end. Otherwise the search drops repl_en and raises done. start must be seen low before another search begins.

.. list-table:: the search at tt, from runs/search_tt.txt (make search-record, the filter bench's transistor search with kf_tune in Icarus, extracted core)
   :header-rows: 1

   * - Step
     - Trim, code tried
     - Count
     - Decided at
   * - 0
     - 10, 32
     - 526
     - 48.30 us
   * - 1
     - 01, 32
     - 605
     - 76.64 us
   * - 2
     - 01, 48
     - 471
     - 98.77 us
   * - 3
     - 01, 40
     - 530
     - 123.58 us
   * - 4
     - 01, 44
     - 499
     - 146.95 us
   * - 5
     - 01, 42
     - 514
     - 171.05 us
   * - 6
     - 01, 41
     - 521
     - 195.48 us

The search ended with code 40 and trim 01 at 195.5 us into the bench's transient, where the cutoff was 1.002 MHz. Step 0 found trim 10 fast at code 32 (526 against the threshold of 528), so step 1 tried trim 01, whose slow count kept it and also kept code bit 5.

Retune sequence
---------------

The rail is nearly flat in temperature, while the unit inverter's gm at a fixed rail rises with temperature. A held code therefore moves the cutoff by 2.4 to 5.5 % over 20 degrees (runs/retune.txt), most at ss_cold. Between packets, once the temperature has moved, the receiver's controller raises track and en of kf_tune while clk is high. A retune needs a held setting, which is one that the last search or retune ended with done. kf_tune enables the replica at the held code and trim, waits as the search does (768 clock periods and 16 replica periods), and counts one window of 8 settling and 16 counted periods at the held code. A slow count walks the code up one step a window and a fast count walks it down, and the walk ends on the largest code whose count exceeds THRESHOLD at the held trim, which is the code that a search of the code alone at that trim would find. Going up, the walk counts one code past its result. The trim is never changed, so the result may differ from a full search's code while its cutoff stays within one code of the full search's.

The retune reaches four codes from the held code. A walk that needs more, a code at 0 or 63, a missing replica clock or en low ends with err, restores the held setting and leaves done low. A full search is then due, and a track request with done low raises err at once without enabling the replica. A retune that moves one code takes two windows going down and three going up, about 73 and 97 us from the request with the first wait, and one that moves four codes takes up to six windows, about 180 us (logic bench, kf_tune's RTL on the model's replica table). The replica and the logic draw current only while it runs.

.. list-table:: the held code's cutoff against temperature, from runs/rail_slope.txt (make rail-slope, the code nearest 1 MHz at each corner's own temperature held from 0 to 70 C, extracted core of the first two-band drawing)
   :header-rows: 1

   * - Corner
     - Code, trim held
     - 0 C
     - 27 C
     - 70 C
     - Largest change
   * - tt
     - 40, 01
     - 0.943 MHz
     - 0.995 MHz
     - 1.049 MHz
     - +5.4 %
   * - ss_cold
     - 51, 11
     - 1.002 MHz
     - 1.083 MHz
     - 1.171 MHz
     - +16.9 %
   * - ff_hot
     - 19, 00
     - 0.881 MHz
     - 0.940 MHz
     - 1.000 MHz
     - -11.9 %
   * - ss, 1.7 V, passives low
     - 41, 11
     - 1.007 MHz
     - 1.138 MHz
     - 1.287 MHz
     - +27.8 %
   * - ff, 1.9 V, passives high
     - 37, 00
     - 0.940 MHz
     - 0.958 MHz
     - 0.967 MHz
     - -2.8 %

The rail moves under 0.08 mV a degree at these codes. The filter bench prints the same held code's cutoff at the far end of the range as f3db_held_far_mhz. Three attempts at a rail slope that would hold the code within 2 % missed at ss_cold and at the passive crossings (design notes, Rail slope attempts), so the held code is retuned.

.. list-table:: the retune at each corner, from runs/retune.txt (make retune-record, each part a transistor run of its own with kf_tune in Icarus, extracted core, flat rail)
   :header-rows: 1

   * - Corner, temperature
     - Start
     - Held code's cutoff
     - Windows, time
     - End
     - Cutoff after
   * - tt, 27 C
     - search
     -
     - 7, 195.5 us
     - 40, 01
     - 1.002 MHz
   * - tt, 47 C
     - retune from 40, 01
     - 1.028 MHz
     - 3, 96.8 us
     - 38, 01
     - 1.000 MHz
   * - tt, 70 C
     - retune from 38, 01
     - 1.024 MHz
     - 3, 97.0 us
     - 36, 01
     - 0.998 MHz
   * - ss_cold, 0 C
     - search
     -
     - 7, 235.1 us
     - 50, 11
     - 0.993 MHz
   * - ss_cold, 20 C
     - retune from 50, 11
     - 1.055 MHz
     - 4, 120.6 us
     - 47, 11
     - 0.997 MHz
   * - ss_cold, 70 C
     - retune from 47, 11
     - 1.110 MHz
     - 5, 138.9 us
     - err, 47, 11 kept
     -
   * - ss_cold, 70 C
     - search
     -
     - 7, 204.6 us
     - 40, 11
     - 1.000 MHz
   * - ff_hot, 70 C
     - search
     -
     - 8, 205.6 us
     - 19, 00
     - 0.993 MHz
   * - ff_hot, 50 C
     - retune from 19, 00
     - 0.973 MHz
     - 4, 124.4 us
     - 21, 00
     - 1.001 MHz
   * - ff_hot, 0 C
     - retune from 21, 00
     - 0.919 MHz
     - 6, 181.5 us
     - err, 21, 00 kept
     -
   * - ff_hot, 0 C
     - search
     -
     - 8, 213.8 us
     - 26, 00
     - 1.007 MHz

Every retune and search ended within 0.7 % of 1 MHz, against the aim of 2 %. Over 20 degrees the retune moved two or three codes. From 20 to 70 C at ss_cold and from 50 to 0 C at ff_hot it needed more than four codes and raised err, and the full search took over. The search at 27 C moves to codes 38 and 36 at 47 and 70 C at tt. At ss_cold the search moves from code 50 at 0 C to code 40 at 70 C, and at ff_hot from 19 at 70 C to 26 at 0 C, so a part that sleeps through a large change of temperature needs the full search. At ff_hot and 70 C code 20 counted exactly 528, the threshold, which the search takes as fast, so it ended at code 19.

Electrical characteristics
--------------------------

Unless its source column names another run, every figure comes from the sign-off run that CI makes (`signoff run signoff/kanfilt.toml`) at the three corners of the specification. tt is typical, 1.8 V and 27 C. ss_cold is slow, 1.7 V and 0 C with resistors and capacitors high. ff_hot is fast, 1.9 V and 70 C with resistors and capacitors low. Minimum and maximum are over those corners. The core is simulated as its extracted layout, every other block as its schematic, and each tuned figure is taken after the search with kf_tune in the loop.

.. list-table::
   :header-rows: 1
   :widths: 22 24 8 8 8 8 22

   * - Parameter
     - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Source
   * - cutoff, -3 dB, after the search
     - limit 0.95 to 1.05 MHz
     - 0.993
     - 1.002
     - 1.002
     - MHz
     - extracted core, filter bench
   * - cutoff, 8 mismatch samples
     - tt, limit 0.95 to 1.05 MHz
     - 0.990
     -
     - 1.018
     - MHz
     - extracted core, filter bench
   * - cutoff before the search
     - code 32, trim 10
     - 0.531
     - 1.017
     - 1.522
     - MHz
     - extracted core, filter bench
   * - code, trim found
     -
     -
     - 40, 01
     -
     -
     - extracted core, filter bench (50, 11 at ss_cold and 19, 00 at ff_hot)
   * - attenuation at 3 MHz
     - limit 24 dB or more
     - 27.8
     - 28.8
     - 29.2
     - dB
     - extracted core, filter bench
   * - passband gain at 200 kHz
     - after wake
     - 4.42
     - 5.05
     - 5.34
     - dB
     - extracted core, filter bench
   * - HD3
     - 200 mVpp at 200 kHz, limit -35 dBc
     - -52.5
     - -47.5
     - -45.1
     - dBc
     - extracted core, filter bench
   * - output noise
     - 1 kHz to 2 MHz, limit 200 uVrms
     - 101
     - 101
     - 107
     - uVrms
     - extracted core, filter bench (.noise)
   * - dynamic range
     - HD3 at -35 dBc over the output noise
     -
     - 66.2
     -
     - dB
     - model at tt, make dynamic-range
   * - input at HD3 of -35 dBc
     - 200 kHz
     -
     - 335
     -
     - mVpp
     - model at tt, make dynamic-range
   * - error against the settled waveform
     - from 4 us after enable, limit 6 %
     -
     -
     - 0.0009
     - %
     - extracted core, filter bench
   * - time from enable to within 6 %
     - en at 144 degrees of the 200 kHz tone, 1.19 us at tt with en at its crest
     - 0.69
     - 0.73
     - 0.77
     - us
     - extracted core, filter bench, the crest from a scratch copy of its wake at tt
   * - active current
     - tt, replica off, limit 1.0 mA
     -
     - 0.599
     -
     - mA
     - extracted core, filter bench
   * - sleep current
     - ff_hot, with kf_tune, limit 2 uA
     -
     -
     - 0.098
     - uA
     - schematic and routed kf_tune, sleep bench
   * - regulator phase margin
     - worst of 3 codes and 3 loads, limit 45 degrees
     - 71.5
     - 73.5
     - 76.1
     - degrees
     - schematic, ldo bench
   * - replica start-up
     - code 32, trim 10, limit 20 us
     - 0.5
     - 2.8
     - 2.8
     - us
     - schematic, replica bench
   * - search time
     - from start to done
     - 197
     - 195
     - 247
     - us
     - typical from make search-record, minimum and maximum from the logic bench on the model's replica table at the three corners
   * - model against transistors
     - cutoff at the model's code and trim, limit 3 %
     - 0.40
     - 0.40
     - 1.02
     - %
     - model against the extracted core, model bench
   * - setup slack of kf_tune
     - ss, 100 C, 1.60 V, 5 % derate
     -
     - 10.67
     -
     - ns
     - routed kf_tune, flow bench
   * - hold slack of kf_tune
     - ff, -40 C, 1.95 V, 5 % derate
     -
     - 0.143
     -
     - ns
     - routed kf_tune, flow bench

Curves
------

.. figure:: response.png

   Response after the search at the three corners, from the filter bench of the sign-off run (extracted core).

.. figure:: noise.png

   Output noise density after the search at the three corners, from the filter bench's .noise run (extracted core).

.. figure:: wake.png

   Output with a 200 mVpp 200 kHz tone at the input, from enable at 0 with the code held, from the filter bench of the sign-off run (extracted core). The grey line is the 4 us mark of the specification.

.. figure:: dynamic_range.png

   HD3 and output noise against the input amplitude, from the Verilog-A model at tt (make dynamic-range).

.. figure:: layout.png

   The drawn core kf_core, 965 by 227 um. Two transconductor bands run under their metal 4 rail and vss straps, doubled on metal 5, g12, g21, g23 and g32 in the upper band over the array of x1 and x2, gb3 and g33 in the lower band over the array of x3. The array of x1 reaches beyond the upper band's left end, under its tracks extended on metal 3, with the trim switches and kf_trim above it.

Integration
-----------

Common mode. The inputs are DC coupled. The driving stage must hold the input common mode at vcm, which moves with the rail from 0.50 to 0.72 V, for example by its own common-mode loop referenced to vcm. The benches drive the input from a follower of vcm through 1 kohm a side.

Input drive. The input cell gb3 loads each input with its gate capacitance only. The benches drive through 1 kohm a side, and the figures hold for that source. A differential input of 200 mVpp gives the HD3 of the table.

Load. The output is the first state node, whose capacitor absorbs 0.2 pF a side, the next stage's input. A larger load lowers the cutoff after the search, since the replica does not see it.

Wiring. The rail and vss straps of both bands of kf_core are joined on metal 5 at both ends and labelled at both ends of each band, and must be fed at both ends. On signoff's extraction, with every finger its own device, wire resistance lowers the core's cutoff by 0.85, 0.53 and 0.84 % at tt, ss_cold and ff_hot and its gain by 0.009 to 0.013 dB (``make core-resistance``, runs/core_resistance.txt). The filter bench and the search's threshold use the capacitance-only netlist, and the replica does not see the resistance, so on the chip the cutoff after the search is expected that much below the table's figure.

Clock. kf_tune needs a 32 MHz clock synchronous with en and start, which must change only while clk is high. The clock may run all the time, since the block gates it. The count scales with the clock, so a clock off by 1 % moves the cutoff by 1 %.

Sleep. With en low the regulator's power gate opens, the rail falls to ground, and the DAC, bias and replica draw no current. kf_tune stays powered and holds the setting with its clock stopped. On each wake the filter settles with the held code.
