Design review
=============

The plan was reviewed against the specification by reviewers who had no part in it. Each finding
below was worked as a concrete case, and the plan now carries its fix. The second table holds the
cases of a later review of the plan, which worked from the plan and the specification alone and
simulated nothing. "Pending" in the last column means that the part or run is not built yet and
that the case is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The reading added the residue with the wrong sign: at 121 ps and k = 60 the plates end
       12.5 mV apart and the reading gave 59.5 codes instead of 60.5.
     - serious
     - R = k - trim - (vp - vn)/(I T / C), read after the window closes.
     - ``tests/test_reading.py`` (known answers with residues of both signs), and the convert bench.
   * - R2
     - An edge-to-pulse XOR gives alternate pulses 33 ps short and 22 ps long, and a 40 ps delay
       gives a pulse that vanishes at the slow corner.
     - serious
     - The pulse former's start and end edges take matched paths.
     - The pulse former bench (``benches/pulse_edges.sp``) at 40 and 250 ps at tt, ss_cold and
       ff_hot, and convert.
   * - R3
     - PMOS load mismatch of about 1 % gives a gain error of about 1 ps, and the mismatch
       population drew too few dies, trimmed at the wrong corner.
     - serious
     - The loads swap plates every cycle. The model's population rules are part of the model.
     - Chopped loads are in ``circuits/cmfb.spice``. The population row is pending with the model.
   * - R4
     - The LSB row had no margin: a -0.4 % gain error gives a 2.008 ps LSB.
     - serious
     - Design g to +0.2 % to +0.7 % at every corner.
     - Pending: the unit charge-ratio bench and the lsb row come with the model.
   * - R5
     - The decision missed setup at ss_cold, so unit C got a short period while the counter
       counted a whole one.
     - serious
     - The comparator fires on the rising edge and resolves well inside the cycle. Custom
       flip-flops on the 1 GHz path.
     - The comparator decision-time bench at 1 mV (``benches/comparator_time.sp``), and convert.
   * - R6
     - valid could not rise within 256 cycles.
     - serious
     - Counter preloaded with -trim holds the code. Valid rises 128 clk_ctrl cycles after the
       sampling edge.
     - The conversion_cycles row from convert, and the control's self-checking bench.
   * - R7
     - The plates were released after the window opened, so the first pulse fell on shorted plates
       and the first decision was taken on equal plates.
     - serious
     - Every control output is retimed on a 1 GHz edge. Equalization ends two cycles before the
       window, and the window's first two cycles carry no reference, so the first decision is
       taken after the first pulse.
     - convert, with the plate and decision waveforms at the window's start in the datasheet.
   * - R8
     - Power was short by about 0.3 mW with kit flip-flops on the 1 GHz path.
     - serious
     - Custom flip-flops at 1 GHz, few flip-flops in the control.
     - The power row, with the breakdown by supply branch printed by the power bench.
   * - R9
     - The mirror did not wake at once, since grounded M_cs gates pulled the held line down.
     - serious
     - The bias runs while en is high, M_s1 cuts the current and M_s2 pins the drain.
     - Pending: the bias warm-up bench from en at ss_cold and ff_hot.
   * - R10
     - Supply ripple reached the reference charge through the switch's source node, and a 150 ps
       ripple bench would hide it.
     - serious
     - Switch drivers on vsw and vcm, both tied to vss and filtered. The ripple bench uses 125 ps.
     - The ripple row at tt and ss_cold. The ripple grid target is pending.
   * - R11
     - The power bench's CPU time was understated.
     - minor
     - The power bench runs the synthesised control as kit cells.
     - CI time recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - #
     - Failing case
     - Status
     - Fix or reason
   * - S1
     - The comparator fires before the active reference has fully arrived, so references come in
       pairs and a code step can reach 3.4 ps.
     - still open (listed)
     - The comparator here fires on the rising edge, when that cycle's reference has barely
       begun, and the supply bench at tt shows references in pairs and triples at 150 ps, so the
       case holds. The code widths need the model's sweep. The threshold shift and t_f in the
       model come with the model.
   * - S2
     - The +-4 ps rows judged the residue-corrected reading, not the code the DAC receives.
     - fixed
     - ``convert.error_ps`` is taken from the integer code. The residue-corrected error is printed
       beside it as ``reading_error_ps``. The population row will follow the same rule.
   * - S3
     - The control's outputs had 1 ns to reach the 1 GHz retiming flip-flops.
     - fixed
     - The steering block divides the clock on the falling edge and retimes every control output
       first on clk_ctrl, a whole 2 ns after launch, then on the 1 GHz edge. The flow's port
       constraints come with the flow.
   * - S4
     - No planned run converts with the extracted array, capacitors and comparator together.
     - not built yet
     - The drawn blocks come with the layout. The rule is kept in the pending list.
   * - S5
     - A start request could be ignored while valid stayed high with the old code.
     - fixed
     - valid is low while en is low, one conversion runs for each assertion of start, and the
       user holds start until valid rises. Covered by the control's bench.
   * - S6
     - xo was sized for a third of its real load, so short pulses never reached the switches.
     - partly fixed (listed)
     - Stage sized for the pulse gate, benched with its real load; pulses under about 120 ps
       at tt steer less than their width, the 73 ps test delay none.
   * - S7
     - Rail regulator: 14 deg of phase margin at ff_hot under the drivers' 64 uA; no bench measured
       its loop.
     - fixed
     - 6 pF MIM and a low-ohmic pass gate: the MIM stays dominant at every load. Rail bench, five
       loads.
