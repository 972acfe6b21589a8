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
| steer | circuits/steer.spice | Clock buffers, divide-by-2, retiming, gated switch drivers on vsw, decision flip-flop, deserializer, load chopping |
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
included. The control retimes each of its outputs first on clk_ctrl and then on the 1 GHz edge, so the
window opens five cycles after that edge and lasts exactly 250 cycles.

## Results

RESULTS_TABLE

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
