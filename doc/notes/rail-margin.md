# Switch-rail regulator: too little phase margin under load

The rail bench breaks the regulator's loop at the gate of the OTA's feedback input and loads vsw
with the vcm divider alone and then with 4, 16, 32 and 64 uA sinks, 64 uA being the switch
drivers' mean draw in a conversion window at the fast corners. On the first regulator (2 pF MIM on
vsw, OTA devices 2/0.5 um on the reference current) it gave 14.2 deg at ff_hot at 64 uA, with the
unity gain at 199 MHz, and 37.3 deg at tt at 16 uA; ss_cold had 96.1 deg (signoff sim rail,
2026-12-22, schematic). The bias netlist called the 2 pF the dominant pole.

Cause: the unity gain is about A_ota * gm_pass / (2 pi C_vsw). gm_pass grows with the load (0.59 mS
at 69 uA at ff_hot, with A_ota about 10), so the crossing rises with the load. The second pole, at the
pass gate ngo, is the OTA's output resistance (about 130 kohm at ff_hot, set by the 0.5 um input
device) times about 15 fF; the OTA's own response put it near 80 MHz. Under load the crossing
passed that pole, so the MIM was the dominant pole only at light load.

Attempts, in a work folder on the bias alone (schematic), each judged by the least margin over the
five loads at tt, ss_cold, ff_hot and three crossed corners (ff at -40 C and 1.32 V, ss at -40 C and
1.32 V, ff_hot with wcs resistors and bcs capacitors), and by a 64 uA load step with a 100 ps edge:

| Attempt | Least margin | Load step at tt |
|---|---|---|
| First regulator | 8 deg (ff, -40 C, 1.32 V) | 48 mV dip, settled within 1 % in 1 ns |
| Lag network at ngo: 36 kohm rppd and a 0.6 pF MIM to vdd | 60 deg | 91 mV dip, 42 ns to settle, 64 mV overshoot at release |
| A smaller lag network (26 kohm, 0.3 pF), OTA devices at L = 0.2 um and twice the current | 62 deg | 62 mV dip, 14 ns to settle |
| No lag network, a 4 pF MIM, OTA devices at L = 0.2 um and twice the current | 43 deg | 28 mV dip, 2 ns |

The lag networks gave margin but made the rail slow to follow the drivers' load, which comes and
goes with every window; with conversions back to back the next window could open on a rail still
several percent off. They were taken back.

Fix: the MIM is the dominant pole again at every load. It is now 64 x 64 um (about 6 pF), and the
resistance at ngo is lowered by a short input pair (3/0.25 um) and mirror (2.5/0.2 um) on a tail
of twice the reference current. The extra tail current is about 10 uA at tt.

| Corner | Least margin, load | Unity gain at 64 uA | vsw light / 64 uA, before | vsw light / 64 uA, now |
|---|---|---|---|---|
| tt | 77.2 deg, 16 uA | 44 MHz | 1.0014 / 0.9602 V | 1.0040 / 0.9733 V |
| ss_cold | 92.4 deg, light | 14 MHz | 1.0040 / 0.8375 V | 0.9994 / 0.8784 V |
| ff_hot | 64.2 deg, 64 uA | 113 MHz | 1.0049 / 0.9867 V | 1.0103 / 0.9844 V |

Margins from signoff sim rail (2026-12-22, schematic). In the work folder nine crossed corners (the
three above, ss and ff at 105 C and 1.08 V, and resistors and capacitors crossed with the process)
gave at least 52 deg (ff, -40 C, 1.32 V), the load step dipped 31 mV and settled within 1 % in
2.4 ns at tt, and at tt over 1.08 to 1.32 V vsw spans 0.941 to 1.060 V light (0.949 to 1.056 V
before) and 0.876 to 1.039 V at 64 uA (0.847 to 1.039 V before). The rail's reference follows vdd by about 120 mV over
that range, which the regulator cannot remove; that stays with the supply span.

The convert bench at tt after the fix (signoff sim convert, 2026-12-22, trim word 4, schematic) read
code 72 for the 141.46 ps replica, with the residue-corrected reading +1.94 ps above it. On the
first regulator the same bench (signoff sim convert, 2026-12-21, trim word -28) put it 32.05 LSB
high, +0.10 ps with word 4; the nearest word is now 5.
At the window's opening vsw had moved by 0.28 % (0.8 % before) and vbn by 7.0 % (7.9 % before: the
wider tail device adds about 1 pF of gate to vbn); vcm had moved by 2.9 %, so that run is still
refused.

In the clean-clone CI run of commit 9c1eb30 (2026-12-22), with trim word 5, the convert bench read
+0.54 ps at tt, +4.55 ps at ss_cold and -15.10 ps at ff_hot from the code (+2.54, +2.54 and -15.10 ps
with word 4 on the first regulator), so ss_cold moved 2 ps further from tt. The supply span with the
pulse former bypassed fell from 8.02 to 3.67 ps at tt and from 10.71 to 9.58 ps at ff_hot, the ripple
shift at tt from 3.40 to 0.83 ps, and the power rose from 1.178 to 1.196 mW at tt.
