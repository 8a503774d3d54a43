# kanfilt

kanfilt is a third-order 1 MHz Butterworth low-pass Gm-C channel filter for the baseband of a duty-cycled 2.4 GHz receiver, on SKY130 at 1.8 V (1.7 to 1.9 V, 0 to 70 C). Its transconductors are balanced CMOS inverter cells whose gm is set by their own supply, a regulated tuning rail. A replica oscillator and a binary search find the rail code and a coarse capacitor trim once, and the code is then held in logic. Each wake therefore needs only the regulator to settle, and no tuning loop runs while the receiver is awake.

```
 vref 1.2 V --> kf_dac --vtap--> kf_ldo --rail 1.00-1.45 V--+--> kf_core --> outp, outn (+4.8 dB)
               6-bit string     gain 2,                      |    inp, inn --^      ^ trim[1:0]
                 ^ code[5:0]    power gate                   +--> kf_vcm --> vcm
                 |                                           +--> kf_replica --> kf_slicer --> repl_clk
            kf_tune (SystemVerilog) <-- clk 32 MHz                (search only)                    |
                 +--> repl_en, trim[1:0]                                                           |
                 <-----------------------------------------------------------------------------------+
 en --> kf_bias, kf_ldo, kf_dac (sleep when low)
```

The filter is an orthonormal state-space realisation of T(s) = 0.5/(s^3+2s^2+2s+1), synthesised by the intermediate transfer function method (Snelgrove and Sedra), in the form that Doicaru and Andrei use for their 1 MHz Gm-C filter ("A CMOS Gm-C State-Space 1MHz Low-Pass Active Filter"). The output is the first state, so the passband gain is 1/c1 = 4.77 dB.

The block's reference, with its pins, search sequence, electrical table, curves and integration notes, is the datasheet, [doc/datasheet.rst](doc/datasheet.rst).

## Results

Every figure below comes from one sign-off run (`signoff run signoff/kanfilt.toml` and `signoff run signoff/kf_core.toml`, the runs that CI makes) at the three corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 70 C, low). The core kf_core is drawn, and every bench simulates its extracted netlist (Magic's capacitance extraction with the parallel fingers merged back into one device of one finger's width, nf = 1, and m and mult equal to the finger count). Every transistor of the schematics is written in the same form, so that the kit's corner shift is that of a drawn 1 um finger and the mismatch that of the whole device. Every other block is simulated as its schematic with estimated wire loads. Mismatch rows are 8 fixed-seed samples at tt. The filter bench first runs the whole search with kf_tune itself in the loop (Icarus through ngspice's d_cosim), then measures with the code that kf_tune found.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| code and trim found | | 40, 01 | 50, 11 | 19, 00 | extracted core |
| -3 dB cutoff after the search | 0.95 to 1.05 MHz | 1.002 MHz | 0.993 MHz | 0.993 MHz | extracted core |
| same, 8 mismatch samples | 0.95 to 1.05 MHz | 0.990 to 1.018 MHz | | | extracted core |
| cutoff at code 32, trim 10 (untrimmed) | printed | 1.017 MHz | 0.531 MHz | 1.522 MHz | extracted core |
| cutoff with the code and trim held at the far end of the range, 70, 70 and 0 C | printed | 1.050 MHz | 1.156 MHz | 0.884 MHz | extracted core |
| attenuation at 3 MHz | 24 dB or more | 28.8 dB | 27.8 dB | 29.2 dB | extracted core |
| HD3, 200 mVpp at 200 kHz | -35 dBc or less | -47.5 dBc | -45.1 dBc | -52.5 dBc | extracted core |
| same, 8 mismatch samples | -35 dBc or less | -47.4 to -45.3 dBc | | | extracted core |
| output noise, 1 kHz to 2 MHz | 200 uVrms or less | 101 uVrms | 105 uVrms | 107 uVrms | extracted core |
| error against the settled waveform from 4 us after enable | 6 % or less | 0.0005 % | 0.0009 % | 0.0004 % | extracted core |
| time from enable to within 6 %, en at 144 degrees of the tone (1.19 us at tt with en at its crest, from a scratch copy of the filter bench's wake) | printed | 0.73 us | 0.77 us | 0.69 us | extracted core |
| passband gain at 200 kHz after wake | 3.77 to 5.77 dB | 5.05 dB | 5.34 dB | 4.42 dB | extracted core |
| active current, replica off | 1.0 mA or less | 0.599 mA | | | extracted core |
| sleep current, with kf_tune holding its setting | 2 uA or less | | | 0.098 uA | schematic, and kf_tune as routed on the kit's cell netlists |
| regulator phase margin, worst of 9 cases | 45 degrees or more | 73.5 deg | 76.1 deg | 71.5 deg | schematic |
| replica start-up at code 32 and trim 10 | 20 us or less | 2.8 us | 1.2 us | 0.5 us | schematic |
| replica amplitude, peak differential, at code 32 and trim 10 | printed | 140 mV | 134 mV | 134 mV | schematic |
| smallest step of the DAC's taps over all codes | printed | 3.54 mV | 3.55 mV | 3.54 mV | schematic, `signoff sim` of the dac bench |
| passband gain of the core alone at 10 kHz, with wire resistance | 3.77 to 5.77 dB | 4.94 dB | 5.16 dB | 4.40 dB | extracted core with resistance |
| cutoff of the core alone at the searched rail and trim, with wire resistance | 0.95 to 1.05 MHz | 0.993 MHz | 0.988 MHz | 0.984 MHz | extracted core with resistance |
| model cutoff against the transistors' at the model's code and trim | 3 % or less | 0.40 % | 1.02 % | 0.51 % | model against the extracted core |
| model's code and trim, from kf_tune's RTL on the model's replica table | | 40, 01 | 50, 11 | 19, 00 | model |
| logic bench failures, on the model's replica table | 0 | 0 | | | RTL in Icarus |
| setup slack of the routed kf_tune, ss, 100 C, 1.60 V, 5 % derate | 0 ns or more | 10.67 ns | | | routed kf_tune |
| hold slack of the routed kf_tune, ff, -40 C, 1.95 V, 5 % derate | 0 ns or more | 0.143 ns | | | routed kf_tune |
| routing, antenna and electrical violations of the routed kf_tune | 0 | 0 | | | routed kf_tune |

Every binding row is met, and both sign-off runs end with SIGNOFF PASS. The three planted faults (the regulator's Miller node, an inverted search decision, and the cell g23 drawn with g32's finger count) are each caught by the row they aim at, and the layout fault of the core by LVS. signoff prints these rows as met on the schematic, because every block but the core stays a schematic, and its note names those blocks. The DAC's bench has no row, so the sign-off run leaves it out, and its figures come from `signoff sim signoff/kanfilt.toml dac` at the three corners. The stretch rows are printed and gate nothing: the cutoff is within 2 % at every corner, and HD3 reaches -45 dBc at every corner. The figures of the extracted core cover cutoff, attenuation, HD3 and noise at every corner. The model bench fits the Verilog-A model from block simulations at each corner, runs kf_tune's RTL in Icarus on its fitted replica table, and compares its cutoff with the transistors' at the code and trim that it found. In this run those are the transistor search's at all three corners, but the model's table is not the transistors' and may round to a neighbouring code, as it did at ff_hot before (18 against 19). The flow figures come from OpenSTA on the routed kf_tune with one library corner loaded at a time. The core's own configuration, signoff/kf_core.toml, signs off on signoff's extraction with wire resistance, with the core's passband gain and cutoff at the rail and trim that the search finds at each corner.

`make core-resistance` records the core alone at the searched rails and trims on signoff's extraction, with every finger its own device, without and with wire resistance, and on the merged netlist beside them (runs/core_resistance.txt). The merged netlist reads the per-finger extraction's cutoff and gain within 0.001 % at every corner. Wire resistance lowers the cutoff by 0.85, 0.53 and 0.84 % at tt, ss_cold and ff_hot and the gain by 0.012, 0.009 and 0.013 dB, with each finger's nfet at 1.4 / 5.04. The gain is within its aim of 0.1 dB, and the cutoff misses its aim of 0.3 %, which signoff/pending lists with the best of three recorded attempts. The first drawing of two bands, with the state tracks on metal 3 and a drop at every column, lowered the cutoff by 1.13, 0.76 and 1.13 % (runs/core_resistance_attempt1.txt). Scratch runs of its tt extraction with the resistors of one group of nets scaled down gave back 0.35 % on the state nets and 0.26 % on rail and vss, both at a thousandth, and 0.36 % on the inner nodes of the pfet stacks at a tenth. A contact on every finger's drain with metal 1 straps along each diffusion row, more diffusion contacts, and denser supply contacts and stacks gave 1.02, 0.68 and 1.03 % (runs/core_resistance_attempt2.txt). The drawing in use adds a grid of its own for the signal groups, with 0.33 um of diffusion between rungs where there was 1.01 um, and rail and vss doubled on metal 5 along each band and joined between the bands (runs/core_resistance_attempt3.txt). The common-mode groups keep 1.01 um between rungs, and the rest lies there, on the stacks' inner nodes and on rail and vss. The single band with six-device stacks lowered the cutoff by 1.64, 1.37 and 1.64 % (runs/core_resistance_single_band.txt). The replica sees none of it, so on the chip the search lands about that much low.

`make yield` predicts the cutoff after the search of 60 mismatch samples at each of tt, ss_cold and ff_hot from short runs on the per-finger description, with the core as the merged extraction and the other blocks as schematics, and splits each sample's error into replica, core and rounding terms (runs/yield.txt). Each inverter finger has twelve 2 / 0.35 pfets and an nfet of 1.4 / 5.04, and the replica has twice the fingers and capacitance that it had on the first two-band drawing. The predicted sigma is 0.64, 0.93 and 0.48 % at tt, ss_cold and ff_hot (90 % intervals up to 0.76, 1.10 and 0.56 %), within the aim of 1.2 % at every corner, and the root-sum-square of the three terms is 0.68, 0.95 and 0.56 %. The mean error across parts, the systematic term, is -0.14, -0.70 and -0.02 %. The core's term is 0.46, 0.71 and 0.35 %, the replica's 0.14, 0.25 and 0.13 % and the rounding's 0.48, 0.58 and 0.41 %. The samples' searches end between codes 38 and 42 at tt, 48 and 52 at ss_cold, and 17 and 22 at ff_hot, so every sample keeps at least 11 codes to the ends of the range. This record is the third of three attempts, made with the commands of the make target and its report in a scratch tree on the same sources before they were adopted. The first, four times the pfet gate area with the nfet at 1 / 3.6, read 0.83, 1.29 and 0.71 % on the first two-band drawing (runs/yield_attempt1.txt). The second, that with the replica doubled, read 1.09 and 1.50 % at tt and ss_cold (runs/yield_attempt2.txt). With six 1 / 0.35 pfets a finger the sigma was 1.19, 1.73 and 0.98 % (runs/yield_six_device_stack.txt). runs/yield_before.txt keeps the record of the first drawing, on merged devices and 30 samples a corner.

The crossings of the specification's ranges (ss at 1.9 V and 0 C, ss at 1.7 V and 70 C, ff at 1.7 V and 70 C, ff at 1.9 V and 0 C, and passives against transistors) are run once by `make crossings` and recorded in runs/crossings.txt (extracted core, the other blocks schematic). On the drawing in use the cutoff after the search lay between 0.971 and 1.023 MHz, with the slowest crossing (ss, 1.9 V, 0 C) at code 49 and the fastest (ff, 1.7 V, 70 C) at code 20, so each keeps at least 14 codes to the ends. Every binding row was met at the six crossings, except that the regulator's margin went unmeasured at ff, 1.7 V and 70 C. There, at code 63 with the core and the doubled replica as load, the Miller loop's gain found no crossing of unity in the sweep, and the bench counts that as a failed measurement (signoff/pending). A scratch copy of that ldo deck that printed the loop's magnitude (`signoff sim tb/crossings.toml ldo --corner ff_low_hot`, schematic regulator with the extracted core as load) read at most 0.985 from 10 kHz to 1 GHz there. Three stretch figures are missed. The cutoff is 1.023 MHz at ss with passives low (code 41, trim 11) and 0.971 MHz at ff with passives high (code 38, trim 00), outside the stretch of 2 %, and HD3 is -44.2 dBc at ff, 1.9 V and 0 C against the stretch of -45 dBc. The spread deck without mismatch at the two passive settings puts the core's cutoff against the replica's 3.2 % above its ratio at tt with passives low and 2.5 % below with passives high (`make tracking`, runs/tracking.txt), and at tt with the capacitors high and low a change of the MIM moves the core's cutoff by 0.83 of it and the replica's frequency by 0.73 of it, so the replica's tracking across the capacitors' corner misses, not the rounding. The active current read 1.016 mA at ff, 1.9 V and 70 C with resistors and capacitors high, where the search holds code 38 at trim 00, above the 1.0 mA that the specification sets at typical alone, and signoff/pending lists it with the other two. The sleep figures hold the routed kf_tune, 0.098 uA at most, and the replica starts within 3.8 us at every crossing. `make regulator` records the regulator's loops and its rail at codes 0, 32 and 63 for each load, with the replica's start-up, at the three corners (runs/regulator.txt) and, with the crossings' configuration, at the six crossings (runs/regulator_crossings.txt). The main loop keeps at least 71.5 degrees at the corners and 70.9 degrees at the crossings, the Miller loop at least 81.4 degrees wherever it was measured, and the replica starts within 2.8 us at the corners and 3.8 us at the crossings. With the core and replica as load at code 63 the rail stays within 10.3 mV of its value with the divider alone at every corner and crossing, and at 1.7 V it is 1.425 V at ss_cold and at ss, 1.7 V and 70 C (275 mV below vdd), so the pass device holds the rail out of dropout (ldo bench, schematic regulator with the extracted core as load). Eight mismatch samples of the filter bench at ss_cold and at ff_hot are run by `make mismatch-corners` and recorded in runs/mismatch_corners.txt, which was last run on the first drawing of the core with merged devices and not again since, whose spread `make yield` records instead.

A held code drifts with temperature, because the rail is flat while the inverters' gm at a fixed rail rises. `make rail-slope` holds each corner's searched setting from 0 to 70 C (runs/rail_slope.txt, extracted core of the first two-band drawing, not run again on the drawing in use, the other blocks schematic), and the cutoff moves +5.4 % at tt, +16.9 % at ss_cold, -11.9 % at ff_hot, +27.8 % at ss with passives low and -2.8 % at ff with passives high. `make retune-record` runs at each corner the search, then with the code held the retune 20 degrees away, and at the far end of the range the retune or, where it raises err, the full search, each a transistor run of its own with kf_tune in Icarus, the extracted core and the other blocks as schematics (runs/retune.txt). The held code read 1.028, 1.055 and 0.973 MHz 20 degrees away at tt, ss_cold and ff_hot, the retune moved it two or three codes in 97 to 124 us, and every retune and search ended between 0.993 and 1.007 MHz. At tt the retune also served 47 to 70 C, while at ss_cold from 20 to 70 C and at ff_hot from 50 to 0 C it needed more than four codes, raised err, and the full search took over. Three recorded attempts at a rail slope that would hold the code within 2 % missed it (runs/rail_slope_attempt1.txt to attempt3.txt, best +2.20 % at ss_cold and about 10 % at the passive crossings), because the slope that holds gm differs by corner, and signoff/pending lists the aim (design notes, Rail slope attempts).

The model's records come from `make dynamic-range` and `make monte-carlo` at tt. They were run on merged devices before the code map moved, and not again since. The model reads HD3 of -45.0 dBc at 200 mVpp against -47.3 dBc from the extracted core alone on the same rail, reaches -35 dBc at 335 mVpp, and gives a dynamic range of 66.2 dB over its output noise of 108.1 uVrms (runs/dynamic_range.txt). Over 400 samples of the coefficients' mismatch the cutoff's sigma is 0.49 % and the passband gain's 0.043 dB (runs/monte_carlo.txt).

![Response after the search at the three corners](doc/response.png)

The plot is written by `python3 -m kanfilt.plots` from the filter runs of the sign-off run (extracted core), with the datasheet's other curves.

![Layout of kf_core](doc/layout.png)

The drawn core, 965 by 227 um, written by `make layout-png` from the GDS that `make layout` draws. It has two transconductor bands, each under two metal 4 straps (rail and vss, fed at both ends) doubled on metal 5, with five more pairs of metal 5 straps joining the bands. The upper band, 733 um long, holds g12, g21, g23 and g32 over the array of x1 and x2, where the columns of x1 run from under g12 to 214 um beyond the band's left end, reached there by the band's tracks extended on metal 3, with the trim switches and kf_trim above them. The lower band, 717 um long, holds gb3 and g33 over the array of x3. The arrays hold 552 unit MIM cells, 318 in use and 234 dummies. Each pfet of a finger is 2 / 0.35 um, twelve in series. The state tracks run on metal 3, 1.2 um wide, each pair between vss shields, and every column of a state's array drops into the band above it, so each cell reaches the bus where it stands. Each cell's two signal inverters and its common-mode inverters are interleaved at a finger gap of 0.27 um, the signal inverters' rungs 0.33 um apart on a grid of their own, with a dummy finger 0.64 um beyond each end of every group, the gap between the blocks inside a group.

## Blocks

| Cell | File | Function |
|---|---|---|
| kf_gm | cir/kf_gm.spice | balanced inverter transconductor, six inverters, fingers set by the instance |
| kf_core | cir/kf_core.spice | six cells and three floating state capacitors of whole unit MIM cells with a 2-bit trim, typed out by `python3 -m kanfilt.core`, drawn by layout/kf_core.py |
| kf_trim | cir/kf_trim.spice | thermometer decode of trim[1:0] for the switched capacitor groups |
| kf_vcm | cir/kf_vcm.spice | self-biased unit inverter, the core's common mode |
| kf_dac | cir/kf_dac.spice | 6-bit res_high_po string of 63 equal units between the taps and one resistor below and above, NMOS tree, typed out by `python3 -m kanfilt.dac` |
| kf_bias | cir/kf_bias.spice | bias current from vref through a res_high_po resistor |
| kf_ldo | cir/kf_ldo.spice | two-stage Miller regulator with a PMOS pass device and a power gate |
| kf_replica | cir/kf_replica.spice | two unit integrators in a loop with the filter's unit MIM cell and trim, typed out by `python3 -m kanfilt.replica` |
| kf_negative | cir/kf_negative.spice | one cross-coupled unit finger a side, the replica's start |
| kf_limiter | cir/kf_limiter.spice | gain of three and a clamp, the replica's amplitude |
| kf_slicer | cir/kf_slicer.spice | comparator from the replica's sine to repl_clk |
| kf_top | cir/kf_top.spice | the whole analog circuit |
| kf_tune | rtl/kf_tune.sv | the search, the retune and the held code, with its clock gate in rtl/kf_clock_gate.sv, and rtl/kf_tune_cosim.sv, its 32 MHz clock for the filter bench and the retune record |
| kanfilt_model | model/kanfilt.va | the Verilog-A model of the filter for OpenVAF, its parameters fitted from block simulations by kanfilt/model.py |
| kf_tune, routed | flow/ | kf_tune through the kit's OpenROAD flow (sky130hd) with the library's clock-gating cell, and its routed netlist on the kit's cell netlists for the sleep bench |

## Ports of kf_top

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | supply and ground |
| vref | input | 1.2 V | reference for the DAC and the bias |
| en | input | vdd logic | 1 wakes, 0 sleeps |
| repl_en | input | vdd logic | replica and slicer on, during the search only |
| code[5:0] | input | vdd logic | rail code, rail = 0.991 V + code x 6.98 mV at tt with the core as load |
| trim[1:0] | input | vdd logic | capacitor trim, 00 connects all three groups (slowest), 11 none (fastest) |
| inp, inn | input | vcm +/- 50 mV | differential input, common mode from vcm |
| outp, outn | output | vcm +/- 90 mV | differential output, at 200 mVpp of input in the passband |
| vcm | output | 0.50 to 0.72 V | core common mode |
| repl_clk | output | vdd logic | replica clock to kf_tune |

kf_tune has the inputs clk, rst_n, en, start, track and repl_clk, and the outputs code[5:0], trim[1:0], repl_en, busy, done and err. Its parameter THRESHOLD is the replica count over 16 periods of the 32 MHz clock that puts the filter at 1.000 MHz, less about a quarter of a code. It was calibrated at typical to 528 from the yield deck at tt without mismatch (extracted core of the first two-band drawing, `signoff sim tb/yield.toml spread`), where code 40 and trim 01, the setting that the search finds at tt, count 532.5 at a core cutoff of 0.995 MHz and one code moves the count by 8.3 (design notes, Threshold on the redrawn core). Calibrated again on the drawing in use from the nominal part of runs/yield.txt (`make yield`, merged extraction of the core with the other blocks as schematics), where code 40 counts 529.9 at a core cutoff of 1.002 MHz and one code moves the count by 8.1, the same rule gives 529.1. 528 stands 1.1 counts, 0.2 % of frequency, under it, the yield record's systematic term at tt is -0.14 %, and so the threshold stayed at 528 (design notes, Spread after the search, three attempts). runs/search_tt.txt records the transistor search with that threshold. A trim of 10, 11 or 01 reuses its own count at code 32 for code bit 5, so the search takes seven windows, and eight when it ends at trim 00. A search that ends at code 0 or 63 holds that code and raises err. A track request retunes a held setting between packets. It walks the code one step a window toward the threshold at the held trim, reaches four codes from the held code, and otherwise raises err and restores the held setting, so that a full search follows (datasheet, Retune sequence). The 32 MHz clock must be synchronous with en, start and track, and reaches the registers only while a search or retune runs or a request is pending.

## Use

Two commands set up and run the project, `make` for the main job and `make check` for the tests and the sign-off.

| Command | What it does |
|---|---|
| `make` | the main job: the synthesis, the drawn and extracted core, kf_tune through the OpenROAD flow, then every bench at tt (the model bench and the flow bench among them), and the results table |
| `make check` | the tests (`make test`: synthesis, measurement, extraction, logic bench, model fit and search, routed netlist), the drawn and extracted core, its side balance and its n implant, kf_tune through the OpenROAD flow, then `signoff run` on each configuration in signoff/ |
| `make layout`, `make extract`, `make layout-png` | the GDS of kf_core, its merged-finger extraction, and doc/layout.png, all under build/ but the picture |
| `make search-record` | the full transistor search at tt, recorded in runs/search_tt.txt |
| `make crossings` | the replica, ldo, sleep and filter benches at the six crossings of the specification's ranges, with the regulator's rail at each code and load, recorded in runs/crossings.txt |
| `make mismatch-corners` | 8 mismatch samples of the filter bench at ss_cold and ff_hot, recorded in runs/mismatch_corners.txt |
| `make core-resistance` | the core bench at the searched rails and trims on signoff's extraction without and with wire resistance (every finger its own device) and on the merged capacitance-only netlist, at every corner, recorded in runs/core_resistance.txt |
| `make yield` | the replica and the core of 60 mismatch samples at tt, ss_cold and ff_hot at each corner's searched setting, the cutoff after the search predicted and split into replica, core and rounding, with the root-sum-square of the terms and its 90 % interval, recorded in runs/yield.txt |
| `make tracking` | the spread deck without mismatch at tt, at the two passive crossings, at ss_cold with the capacitors low and at tt with the capacitors high and low, for the core's cutoff against the replica's, recorded in runs/tracking.txt |
| `make regulator` | the ldo and replica benches at the three corners, with each loop's margin and the rail at codes 0, 32 and 63 for each load, recorded in runs/regulator.txt, and at the crossings with REGULATOR_CONFIG=tb/crossings.toml, the crossings as REGULATOR_CORNERS and REGULATOR_RECORD=runs/regulator_crossings.txt |
| `make retune-record` | at each corner the search, then with the code held the retune 20 degrees away and the retune or full search at the far end of the range, each a transistor run with kf_tune in Icarus, recorded in runs/retune.txt |
| `make rail-slope` | the rail and the held code's cutoff at 0, 27 and 70 C at each corner's searched setting, recorded in runs/rail_slope.txt |
| `make balance` | fails where a state's two sides of the extracted core differ by more than 10 fF to vss (part of `make check`) |
| `make implants` | fails where nsdm encloses a diffusion or tap of the drawn core by less than the 0.125 um of the kit's rule nsd.5a, which signoff's DRC does not report (part of `make check`) |
| `make flow` | kf_tune through the kit's OpenROAD flow, routed under build/flow, and its transistor netlist for the sleep bench |
| `make model` | the Verilog-A model compiled by OpenVAF into build/model (the model bench compiles its own copy in its run folder) |
| `make replica-table` | the model bench at the three corners, and its replica table in tests/cases/replica_frequency.txt, which the logic bench reads |
| `make dynamic-range` | HD3 and output noise against the input amplitude on the model at tt, recorded in runs/dynamic_range.txt |
| `make monte-carlo` | the coefficient Monte Carlo on the model at tt, recorded in runs/monte_carlo.txt |

`.ci/run` installs the Python packages that the project imports (numpy, scipy, control, matplotlib, pytest, gdstk, klayout) and any of make, patch and rsync that is missing, checks that the tools below are present, runs `make check`, prints signoff/pending, the CPU time of make check and its simulations, and the CI wall time.

The project needs ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenVAF, OpenROAD with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and the sign-off tool `signoff`, which judges every figure against the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which holds each row, cell and planted fault of the specification not met or not built yet, with its reason.

