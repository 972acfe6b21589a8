# dhow-skew: on-die delay sensor for a Walsh-based RF DAC

dhow-skew is an analog IP block on IHP SG13G2 that reads the delay of a replica of a Walsh DAC's
sequence synchronization buffers as a 7-bit code with a 2 ps LSB. The DAC's delay trim uses the code
to keep the two halves of its sequence bank aligned over process, voltage and temperature.

The sensor converts delay to charge with three copies of the DAC's own current unit. In each cycle
of the 1 GHz clock, units A and B sink their current from plate P of a differential integrator for
the width of the replica's pulse, and unit C sinks from plate N for a whole period when the last
decision asks for it. After 250 cycles the count of reference periods is 500 times the delay in
nanoseconds. The unit current and the integration capacitance cancel, so only the units' ratio
remains, and supply ripple that would move a ring oscillator moves both charges together.

## Block diagram

```
 vdd_rep     clk (1 GHz)                          vdd
    |          |                                   |
 [replica]<-[pulsegen]    pulse, pulseb            |
    '---------->'------------------>[steer]--ga,gb,gc-->[array: D A B C D]
                                    |  ^  |                 |          |
                       clk_ctrl,dpair  |  eq, chop        plate_p    plate_n
                                    v  |                    |          |
 en,start,rst_n,trim -> [control] --'  '---- dec <-[comparator]<--+--[intcap]+
                        |  wake, eq, win                    '--[cmfb]--'
                        v                  [bias] -> vbn, vcas, vcm, vsw
                    code, valid
```

| Block | File | Contents |
|---|---|---|
| unit | circuits/unit.spice | Mirror device, series shut-off and drain clamp, cascode, steering pair, neutralizing pair, I0 = 10 uA |
| array | circuits/array.spice | Units A and B (pulse), C (reference) and a dummy at each end |
| bias | circuits/bias.spice | rppd reference into the mirror diode, cascode bias, regulated switch rail vsw, plate common mode vcm |
| intcap | circuits/intcap.spice | Two 400 fF cap_cmim integration capacitors |
| cmfb | circuits/cmfb.spice | Chopped PMOS loads, common-mode sense and mirror, plate equalization to vcm |
| comparator | circuits/comparator.spice | NMOS-input StrongARM with a NAND SR latch |
| steer | circuits/steer.spice, circuits/pulse_gate.spice | Clock buffers, divide-by-2, retiming, pulse gate with the gated switch drivers on vsw, decision flip-flop, deserializer, load chopping |
| pulsegen | circuits/pulsegen.spice | Toggle flip-flop for the replica input and a pulse former with matched edge paths |
| replica | circuits/replica.spice | The DAC's synchronization buffer chain with its line load, on vdd_rep |
| core, sensor | circuits/core.spice, circuits/sensor.spice | Parents. sensor adds pulsegen, replica and the control |
| control | rtl/control.sv | Sequencer, warm-up and decision counter on clk_ctrl = 500 MHz |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | Sensor supply, 1.08 to 1.32 V |
| vdd_rep | supply | Replica supply, the DAC's buffer supply, not counted in the sensor's power |
| clk | input | 1 GHz clock |
| rst_n | input | Asynchronous reset of the control, active low |
| en | input | Powers the bias. While en is low valid is low. start is ignored until the warm-up count after en |
| start | input | Conversion request, a level sampled on clk_ctrl. Hold it high until valid rises. One conversion runs for each assertion |
| trim[6:0] | input | Offset trim word in LSB, two's complement, static |
| code[6:0] | output | clamp(k - trim, 0, 127), held until the next conversion begins, 0 while one runs |
| valid | output | High from the end of a conversion until the next one begins |

A conversion takes 256 clock cycles from the clk_ctrl edge that samples start to valid, wake-up
included. The steering block retimes each control output first on clk_ctrl, a whole 2 ns after the
control launches it, and then on the 1 GHz edge, so the window opens within five cycles of that edge
and lasts exactly 250 cycles. The first two window cycles carry no reference, so the first decision
is taken after the first pulse.

## Results

The table is `spec/table.md` as written by `signoff run` in the run of `.ci/run` on a clean clone of
commit 558276e (2026-12-20, 49 minutes on 8 cores). Every transistor figure comes from the schematic
with estimated wire loads. No block is drawn yet. The verdict of that run was SIGNOFF OPEN: the main
function is met at tt, and everything that failed stands in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reading minus the replica delay after the offset trim, typical corner (transistors) | at least -4, at most 4 | 0.634 | ps | tt | 0.634 | 0.634 | met on the schematic |
| Reading minus the replica delay after the offset trim at 27 C typical (transistors) | at least -4, at most 4 | -31.448 | ps | ss_cold | -31.448 | 16.946 | missed on the schematic |
| Spread of a fixed bench pulse's reading over 1.08 to 1.32 V at each corner's temperature (transistors) | at most 2 |  | ps |  |  |  | not measured |
| Absolute shift of a fixed bench pulse's reading under 50 mVpp 250 MHz square supply ripple, from a clean supply at the same DC level (transistors) | at most 2 |  | ps |  |  |  | not measured |
| Stretch goal for the ripple shift (transistors) | at most 0.5 |  | ps |  |  |  | not measured (stretch) |
| Clock cycles from the sampled start request to a valid code, wake-up included (transistors) | at most 256 | 256 | cycles | tt | 256 | 256 | met on the schematic |
| Sensor supply power averaged over one conversion, replica excluded (transistors, control logic included) | at most 1 | 0.8327 | mW | tt | 0.8327 | 0.8327 | met on the schematic |
| Phase margin of the common-mode feedback loop over the plate currents of the whole input span | at least 45 | 75.565 | deg | ff_hot | 75.565 | 76.874 | met on the schematic |
| Code step over the span of replica delays (model) | at most 2 |  | ps |  |  |  | not measured |
| Codes never produced over the span of replica delays (model) | at most 0 |  | codes |  |  |  | not measured |
| Trimmed error at the replica delay over the mismatch population of each mismatch run, worst die or mean plus 3 sigma (model) | at most 4 |  | ps |  |  |  | not measured |
| Largest absolute difference between the model and transistor readings of fixed bench pulses | at most 1 |  | LSB |  |  |  | not measured |
| Failed checks of the self-checking control bench (RTL) | at most 0 | 0 | count | tt | 0 | 0 | met |
| Control outputs that are unknown after reset in Icarus (RTL) | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup or hold slack of the routed control at the slow and fast library corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and antenna violations of the routed control | at most 0 |  | count |  |  |  | not measured |
| Comparator decision time at 1 mV from the clock edge, both signs and two common modes (schematic) | at most 450 |  | ps |  |  |  | not measured |
| Pulse width minus the spanned delay with the short test delay, worse polarity (schematic) | at least -2.5, at most 2.5 | -7.083 | ps | tt | -7.083 | -7.083 | missed on the schematic |
| Pulse width minus the spanned delay with the long test delay, worse polarity (schematic) | at least -2.5, at most 2.5 | 0.437 | ps | tt | 0.437 | 0.437 | met on the schematic |

Two parts of that run are not valid and are listed here plainly:
- The supply and ripple benches gave no value at tt and ss_cold, because their operating point fell
  back to a transient one with gmin and source stepping turned off. They now keep both steppings, and a
  `signoff sim` of each at tt on commit 5226ebf read a supply span of 7.99 ps and a ripple shift of
  3.40 ps. The first whole run of the same day, before the decision gate was changed, read a supply span of 8.1 ps at tt and
  10.5 ps at ff_hot, and a ripple shift of 4.3 ps at tt.
- The power figure of 0.833 mW came from a run in which the analog core did not start (0.04 uW in the
  array). The first whole run read 1.054 mW at tt: steer 343 uW, control as kit cells 326 uW, pulsegen
  144 uW, bias with the switch drivers' rail 135 uW, comparator 51 uW, array 36 uW, cmfb 18 uW.

The convert bench at tt in the same run read code 71 for a replica delay of 141.37 ps: an error of
+0.63 ps from the code and -0.98 ps from the residue-corrected reading, in 256 cycles. At ss_cold the
tt trim word leaves -31.4 ps, because the pulse charge is not proportional to the unit current (see
`doc/notes/supply-span.md`).

## Use

Tools the project needs: ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys, Python 3 with numpy
and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on
this machine. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`.

One conversion of the whole sensor with its replica at the typical corner, printing the code, the
reading and the replica's delay:

    make convert

The tests, which `.ci/run` calls:

    make test

`make test` runs the unit tests of the reading code, builds the control's views from
`rtl/control.sv`, prints `signoff/pending` and runs `signoff run signoff/sensor.toml`.
