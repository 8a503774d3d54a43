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

## Results

Every figure below comes from the schematic, from one sign-off run (`signoff run signoff/kanfilt.toml`, the run that CI makes) at the three corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 70 C, low). Mismatch rows are 8 fixed-seed samples at tt. The core is not drawn yet, so no figure is of an extracted layout, and the rows that the specification sets on the extracted core stand open in signoff/pending until it is. Each bench that needs a tuned code first runs the whole transistor search on the replica in its own ngspice process.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| code and trim found | | 34, 10 | 55, 11 | 15, 00 | schematic |
| -3 dB cutoff after the search | 0.95 to 1.05 MHz | 1.000 MHz | 0.992 MHz | 0.972 MHz | schematic |
| same, 8 mismatch samples | 0.95 to 1.05 MHz | 0.986 to 1.015 MHz | | | schematic |
| cutoff at code 32, trim 10 (untrimmed) | printed | 0.967 MHz | 0.527 MHz | 1.445 MHz | schematic |
| attenuation at 3 MHz | 24 dB or more | 28.4 dB | 28.6 dB | 28.4 dB | schematic |
| HD3, 200 mVpp at 200 kHz | -35 dBc or less | -43.0 dBc | -42.5 dBc | -50.1 dBc | schematic |
| same, 8 mismatch samples | -35 dBc or less | -43.9 to -42.9 dBc | | | schematic |
| output noise, 1 kHz to 2 MHz | 200 uVrms or less | 108 uVrms | 102 uVrms | 111 uVrms | schematic |
| error against the settled waveform from 4 us after enable | 6 % or less | 0.0008 % | 0.0007 % | 0.0003 % | schematic |
| passband gain at 200 kHz after wake | 3.77 to 5.77 dB | 4.94 dB | 5.04 dB | 4.26 dB | schematic |
| active current, replica off | 1.0 mA or less | 0.527 mA | | | schematic |
| sleep current | 2 uA or less | | | 0.072 uA | schematic, analog circuit only |
| regulator phase margin, worst of 9 cases | 45 degrees or more | 73.5 deg | 76.0 deg | 71.6 deg | schematic |
| replica start-up at code 32 and trim 10 | 20 us or less | 1.8 us | 4.9 us | 0.5 us | schematic |
| logic bench failures | 0 | 0 | | | RTL in Icarus |

The stretch rows are printed and gate nothing. The cutoff is within 2 % at tt and ss_cold but 2.8 % low at ff_hot, and HD3 reaches -45 dBc only at ff_hot. The sleep figure does not yet contain kf_tune, whose routed netlist is not built. The Verilog-A model and its agreement row, the OpenROAD flow of kf_tune, the drawn core and the faults that need them are not built yet, and signoff/pending lists each of them.

![Response after the search at the three corners](doc/response.png)

The plot is written by `python3 -m kanfilt.plots` from the cutoff runs of the sign-off run (schematic).

## Blocks

| Cell | File | Function |
|---|---|---|
| kf_gm | cir/kf_gm.spice | balanced inverter transconductor, six inverters, fingers set by the instance |
| kf_core | cir/kf_core.spice | six cells and three floating MIM state capacitors with a 2-bit trim, typed out by `python3 -m kanfilt.core` |
| kf_trim | cir/kf_trim.spice | thermometer decode of trim[1:0] for the switched capacitor groups |
| kf_vcm | cir/kf_vcm.spice | self-biased unit inverter, the core's common mode |
| kf_dac | cir/kf_dac.spice | 6-bit res_high_po string and NMOS tree, typed out by `python3 -m kanfilt.dac` |
| kf_bias | cir/kf_bias.spice | bias current from vref through a res_high_po resistor |
| kf_ldo | cir/kf_ldo.spice | two-stage Miller regulator with a PMOS pass device and a power gate |
| kf_replica | cir/kf_replica.spice | two unit integrators in a loop with the filter's trim, typed out by `python3 -m kanfilt.replica` |
| kf_negative | cir/kf_negative.spice | cross-coupled pair that starts the replica and sets its amplitude |
| kf_slicer | cir/kf_slicer.spice | comparator from the replica's sine to repl_clk |
| kf_top | cir/kf_top.spice | the whole analog circuit |
| kf_tune | rtl/kf_tune.sv | the search and the held code, with its clock gate in rtl/kf_clock_gate.sv |

## Ports of kf_top

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | supply and ground |
| vref | input | 1.2 V | reference for the DAC and the bias |
| en | input | vdd logic | 1 wakes, 0 sleeps |
| repl_en | input | vdd logic | replica and slicer on, during the search only |
| code[5:0] | input | vdd logic | rail code, rail = 1.000 V + code x 7.14 mV |
| trim[1:0] | input | vdd logic | capacitor trim, 00 connects all three groups (slowest), 11 none (fastest) |
| inp, inn | input | vcm +/- 50 mV | differential input, common mode from vcm |
| outp, outn | output | vcm +/- 0.3 V | differential output |
| vcm | output | 0.50 to 0.72 V | core common mode |
| repl_clk | output | vdd logic | replica clock to kf_tune |

kf_tune has the inputs clk, rst_n, en, start and repl_clk, and the outputs code[5:0], trim[1:0], repl_en, busy, done and err. Its parameter THRESHOLD is the replica count over 16 periods of the 32 MHz clock that puts the filter at 1.000 MHz, less half a code. It was calibrated once at typical to 535 from the transistor search of the cutoff bench at tt (schematic, `signoff sim`), where code 32 counts 558 at an untrimmed cutoff of 0.967 MHz and one code moves the count by about 9. runs/search_tt.txt records the search with that threshold. The 32 MHz clock must be synchronous with en and start, and reaches the registers only while a search runs or a start is pending.

## Use

Two commands set up and run the project, `make` for the main job and `make check` for the tests and the sign-off.

| Command | What it does |
|---|---|
| `make` | the main job: the synthesis, then every bench of the whole circuit at tt, and the results table |
| `make search-record` | the full transistor search at tt, recorded in runs/search_tt.txt |
| `make check` | the tests (`make test`: synthesis, measurement, logic bench), then `signoff run` on each configuration in signoff/ |

`.ci/run` installs the Python packages that the project imports (numpy, scipy, control, matplotlib, pytest), runs `make check`, prints signoff/pending and the CI wall time.

The project needs ngspice 45, Icarus Verilog, Yosys, the SKY130 kit under `$PDK_ROOT`, and the sign-off tool `signoff`, which judges every figure against the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which holds each row, cell and planted fault of the specification not met or not built yet, with its reason.
