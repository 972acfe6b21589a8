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
| en | input | Powers the bias. While en is low valid is low. start is ignored until the warm-up count after en. The warm-up of 128 clk_ctrl cycles is shorter than the bias start-up, so the first conversion after en fails |
| start | input | Conversion request, a level sampled on clk_ctrl. Hold it high until valid rises. One conversion runs for each assertion |
| trim[6:0] | input | Offset trim word in LSB, two's complement, static. The design's word is 5, held at every corner. It comes from the convert bench at tt (signoff sim, 2026-12-22, schematic), whose own check refuses that run because the bias has not settled when the window opens |
| code[6:0] | output | clamp(k - trim, 0, 127), held until the next conversion begins, 0 while one runs |
| valid | output | High from the end of a conversion until the next one begins |

A conversion takes 256 clock cycles from the clk_ctrl edge that samples start to valid, wake-up
included. The steering block retimes each control output first on clk_ctrl, a whole 2 ns after the
control launches it, and then on the 1 GHz edge, so the window opens within five cycles of that edge
and lasts exactly 250 cycles. The first two window cycles carry no reference, so the first decision
is taken after the first pulse.

## Results

Every transistor figure comes from the schematic with estimated wire loads; no block is drawn yet.
The figures below come from the run of `.ci/run` on a clean clone of commit 9c1eb30 (2026-12-22,
36 minutes on 8 cores). Its verdict was SIGNOFF OPEN: everything that failed stands in
`signoff/pending`, and only SIGNOFF PASS is signed off.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Reading minus the replica delay after the offset trim (code) | -4 to 4 ps | +0.54 | +4.55 | -15.10 | runs refused, bias not settled |
| Clock cycles from the sampled start to valid | at most 256 | 256 | 256 | 256 | runs refused, bias not settled |
| Pulse node minus delay, short test delay | -2.5 to 2.5 ps, at tt | -10.48 | | | missed |
| Pulse node minus delay, long test delay | -2.5 to 2.5 ps, at tt | +1.15 | | | met |
| Steered width, short less long test delay | -2.5 to 2.5 ps | -73.1 | -137.9 | -11.9 | missed |
| Steered width, replica less long test delay | -2.5 to 2.5 ps | +0.79 | -0.92 | +11.93 | missed at ff_hot |
| Common-mode feedback phase margin | at least 45 deg | 76.0 | 76.8 | 75.6 | met |
| Switch-rail regulator phase margin, least over five loads | at least 45 deg | 77.2 | 92.4 | 64.2 | met |
| Supply span, pulse former bypassed | at most 2 ps | 3.67 | no value | 9.58 | missed |
| Ripple shift, pulse former bypassed | at most 2 ps | 0.83 | no value | | met at tt, no value at ss_cold |
| Power over one conversion | at most 1 mW | 1.196 | | | missed |
| Control bench failures and unknown outputs after reset (RTL) | 0 | 0 | | | met |

The convert bench starts from a DC operating point with the dynamic nodes of the flip-flops and the
comparator's latch held at the idle state, and refuses a run in which vbn, vsw or vcm has moved by
more than 1 % between that operating point and the window's opening. Every run is refused so far:
waking the mirror kicks vbn by 7.0 % at tt (5.4 % at ss_cold, 9.3 % at ff_hot), and the comparator's
kickback lifts vcm by 2.9 % at tt before any conversion. The readings above are those that the
refused runs print, with trim word 5, for replica delays of 141.46, 229.45 and 101.10 ps. At ff_hot the
replica's delay is near the knee of the pulse path: pulses below about 120 ps at tt steer less charge
than their width (work-folder runs of the pulse_edges bench, schematic), and the short test delay
steers none at any corner.

The power is 1.196 mW at tt: steer 358 uW, control as kit cells 345, pulse former 231, bias with the
switch drivers' rail 155, comparator 51, array 33, cmfb 22. The power, supply and ripple benches still
start from ngspice's transient fallback, and the supply and ripple benches stop at ss_cold. The
comparator's decision time at ss_cold, the model's rows, the flow's rows and the bias start-up are
listed in `signoff/pending`.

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
