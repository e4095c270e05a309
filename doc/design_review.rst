Design review
=============

The plan of wealdamp was reviewed before design work, by reviewers who had the
specification and the plan only (DR1 to DR11). A second review of the plan
followed, with four cases (R2-1 to R2-4), and the plan as changed by this design
was reviewed once more by a reviewer who saw only the specification and the
changed plan (R3-1 to R3-6). Each table gives the failing case, its severity, the
fix or the reason for none, and the run or test that covers it. Runs named
``signoff sim BENCH --corner C`` are ``signoff sim signoff/wealdamp.toml BENCH
--corner C`` on the schematic; "the sign-off run" is ``signoff run
signoff/wealdamp.toml``, which CI repeats.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - OTA input common mode computed with swapped weights; with the pins at
       VCM - 0.5 V at ss_cold the tail is below VSS.
     - serious
     - Pin range VCM - 0.2 V to VCM + 0.5 V. The tail is 944/4 at IC ~ 0.7, so
       it keeps its current with 0.12 V across it (headroom at ss_cold,
       pins at VCM - 0.2 V: tail_margin 0.06 V).
     - Own rows function_icm and output_cm_icm (tran with icm_shift -0.2 and
       +0.5 V, every corner): gain 3.9993 to 3.9997, output common-mode error
       at most 14.0 mV. The crossings at 1.62 V with each resistor corner have
       not been run yet (signoff/pending: crossings).
   * - DR2
     - pfet threshold left out of the headroom table.
     - serious
     - Wide pfets near VT in every mirror, cascode gate from a triode replica
       that may reach VSS, references with their degeneration sized for 1.62 V.
     - headroom at ss_cold, pins at VCM - 0.2 V (recorded below): fold node
       1.245 V; top source M2 VSD 0.217 V, M3 VSD 0.156 V (0.077 V over
       VDSsat); cascode gate 0.120 V; the VDS of each current source and its
       margin over VDSsat. ota_ac passes at ss_cold.
   * - DR3
     - Current-source noise over budget.
     - serious
     - Degenerated references for the top sources' and sinks' input currents,
       IbA and IbG small, sinks and CMC devices at low gm; node G kept fast and
       node A compensated so that each mirror's own loop settles.
     - noise at every corner prints its five largest parts (ss_hot: Rin 2 x
       25.8 %, pair 2 x 7.6 %, CMC devices 2 x 1.8 %); noise_100k 19.93
       nV/rtHz at ss_hot. sw_step (ota) and bias_sw_step at every corner:
       overshoot 0 % in the ota's mirrors, 0.3 to 0.7 % in the bias.
   * - DR4
     - Voltage-mode CMFB neither accurate nor stable.
     - serious
     - Current-mode CMFB as planned; CMC devices at 6x the cmfb_amp diode, so
       that a current misfit of a few uA moves the output common mode by a few
       mV.
     - loop_cm at every corner: 60.3 to 67.9 deg; output_cm at most 7.7 mV.
   * - DR5
     - Offset row at typical only.
     - serious
     - The locked row names four corners.
     - offset, 50 samples at each corner: sigma 0.73 to 0.76 mV.
   * - DR6
     - A failed operating point silently becomes a transient one.
     - minor
     - Every bench that starts from an operating point prints the output
       common-mode error and the tail node, and prints no figure outside its
       window (error under 50 mV either way, tail node between 0.03 and 1.2 V). Benches that need the
       start-up itself (tran, thd, supply, input_seq) start from a supply ramp.
     - The planted start-up fault fails the startup row (faults check of the
       sign-off run).
   * - DR7
     - THD near the numeric floor at reltol 1e-3.
     - minor
     - reltol 1e-5, maxstep T/1000, FFT over whole periods.
     - thd at ss_cold: -113.36 dBc at reltol 1e-5 and -113.36 dBc at 1e-6, run
       once outside CI.
   * - DR8
     - Fast, hot, low supply is tighter than slow and cold at the output.
     - minor
     - Output loads are K = 4 super-Wilsons with 2 VDSsat ~0.35 V.
     - Not run yet: ff at 85 C and 1.62 V is a crossing, not a corner of the
       sign-off run (signoff/pending: crossings).
   * - DR9
     - Gain and noise referred to the source, not the pins.
     - minor
     - Gain is the projection of V(OUTP) - V(OUTN) on V(INP) - V(INN) over whole
       periods; noise is output noise over the pin gain, source resistors
       noiseless.
     - tests/test_tran_measure.py: a stand-in of known gain behind 100 ohm
       reads 4.000 at the pins, -4.000 when it does not invert, 2.000 at half
       gain.
   * - DR10
     - A DC servo on the OTA would stand in for the CM loop and bias.
     - minor
     - ota_ac uses the real bias, cm_sense and cmfb_amp; the feedback network
       closes the differential loop at DC only, through inductors.
     - ota_ac at tt: 93.8 dB at 1 kHz; loop_dm at tt: 79.3 dB at 1 kHz, which is
       the ota's gain times a feedback factor of 0.19 (13.8 dB expected from the
       network).
   * - DR11
     - gm1 sized at one temperature.
     - minor
     - Pair sized for noise at ss_hot, Cc and p2 checked at ff_hot.
     - ota_ac at every corner: gm1 1.16 (ss_hot) to 2.10 mS (ff_hot), GBW 37 to
       67 MHz, p2 79 to 115 MHz.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - ss_cold, 1.62 V: a sensor bridge held at 0 V through start-up leaves the
       pair off and both outputs at VSS; once the pins rise to VCM - 0.2 V the
       pair is still starved and the outputs stay latched.
     - serious
     - Confirmed: with the clamps' gates at VSS, input_seq at ss_cold ends with
       a 796 mV output common-mode error. Fixed with a start-up detector in
       cmfb_amp (a copy of the VCM side's diode against 3/4 of the tail, its
       excess into a diode CLP) and two nfet clamps on the first-stage outputs
       at 12x that diode, off in operation.
     - Own row input_sequence at every corner (at most 9.6 mV); planted fault
       no_clamp fails it.
   * - R2-2
     - The rows bound to extracted layout are judged only on schematics; no run
       puts the extracted ota and cmfb_amp together in the closed loop.
     - serious
     - Not built yet: the layouts come next. The configuration that runs the
       closed loop with both extracted blocks at every corner, on noise_100k,
       ota_gain, bandwidth, pm_dm and pm_cm, is listed in signoff/pending.
     - signoff/pending: extracted_closed_loop.
   * - R2-3
     - fbnet's 2 pF stands for the ADC's sampling load, and the chip's ADC adds
       its own 2 pF: 4 pF per side in use, 2 pF in every bench.
     - serious
     - The 2 pF per side is no longer in wealdamp: every bench loads the
       outputs with adc_load (spice/adc_load.spice, one 2 pF cap_mim_m3_1 a side
       and 50 fF of wire), which is what the ADC presents. This departs from the
       specification's description of fbnet, which places the MIM inside the
       network, so that the chip does not carry the load twice. With 4 pF a side
       (scratch run at ff_hot) pm_dm fell to 56.9 deg and pm_cm to 53.6 deg.
     - bandwidth, pm_dm and pm_cm into adc_load at every corner.
   * - R2-4
     - Signed figures pass rows that have only a maximum: -40 % settling error,
       -100 mV common-mode error.
     - serious
     - vocm_err_mv is the largest magnitude of the error after 20 us (after
       start-up), on tran and input_seq; settle_err_pct is to be the magnitude
       of the difference over the transistor figure when the model comes.
     - tests/test_tran_measure.py: a stand-in 10 mV above and 10 mV below VCM
       both read 10.0 mV.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The degenerated references lose their feed current at 1.62 V (pfet
       reference at ss_cold, nfet reference at ss_hot).
     - serious
     - Confirmed (sinks at 10 instead of 15 uA at ss_cold, the top sources'
       feed 10 % low at ss_hot). Degeneration cut to 0.2 V (pfet) and 0.5 V
       (nfet), pfet reference widened.
     - headroom at ss_cold: feeds 0.042 and 0.377 V over VDSsat.
   * - R3-2
     - The start-up detector trips in normal operation at ss_cold with the pins
       at VCM - 0.2 V, since the CMC current needed sits near the trip point.
     - serious
     - In the design as built the CMC devices balance at 6x the diode, and the
       tail at L = 4 and the references with room keep the CMC current within
       about 15 % of its nominal value over corners and the input range, against
       a trip at 50 % below it. CLP stays at 0.08 to 0.12 V after start-up, so
       the clamps are off.
     - input_seq prints clp_max_end at every corner; output_cm_icm holds the
       common mode at both ends of the input range.
   * - R3-3
     - The clamp path is a second, uncompensated common-mode loop and
       oscillates when engaged.
     - serious
     - Confirmed: 140 to 620 mV peak to peak while the pins sat at 0 V. CLP is
       now a diode node and the clamps a proportional path (12x); no
       oscillation while held.
     - input_seq prints cm_pp_held_mv (< 0.01 mV at every corner) and the
       error after the pins rise.
   * - R3-4
     - The first stage slews asymmetrically (15 uA down, ~95 uA up) and the
       common-mode dip in a 0.5 V step may reach the detector.
     - serious, unconfirmed
     - Not run yet. The step bench comes with the model, which has to carry two
       slew rates.
     - signoff/pending: model.
   * - R3-5
     - The ADC load moved out of fbnet departs from the specification's text.
     - minor
     - Kept, with the reason written under R2-3 and in the datasheet.
     - README and datasheet.
   * - R3-6
     - Slips in the plan's budget text (18 against 20 uA of CMC current, K = 2
       saving, CMC devices called nfets) and no budget line for the CMC noise.
     - minor
     - The datasheet gives the built currents; the CMC devices are pfets and
       show as their own line in the noise bench's parts (1.8 % each at
       ss_hot).
     - noise at every corner.

Recorded run: headroom at ss_cold
---------------------------------

The operating point of the ota's current sources and mirrors (side a; side b is
its copy), the cmfb_amp tail and pair, and the voltages across the bias outputs,
at ss_cold (ss, 1.62 V, -40 C, high resistors) with the pins at VCM - 0.2 V,
printed by ``signoff sim signoff/wealdamp.toml headroom --corner
ss_cold`` on the schematic (``make checks``). The M2 devices of the
super-Wilson mirrors sit at their VDSsat by design (IF/IR of 10 to 26), and the
cascode bias sink is in triode because the replica puts the cascode gate near
VSS at this corner, as planned. Devices carry their names in leaves/ota.spice
(xmta2 and xmta3 are M2 and M3 of the top source, xmsa* the sink, xmla* the
output load, xmcbi the cascode bias sink, xmndp the feed of the pfet reference).

::

   vocm_err_mv = -9.615
   fold_v = 1.245
   first_stage_v = 0.759
   vcasp_v = 0.120
   top_node_a_v = 0.200
   ibn_v = 0.342
   ibp_vsd = 0.959
   ibc_vsd = 0.850
   xmsa2: vds = 0.206 V, over vdsat = -0.067 V
   xmsa3: vds = 0.551 V, over vdsat = 0.493 V
   xmtai: vds = 1.000 V, over vdsat = 0.885 V
   xmtaa: vds = 0.200 V, over vdsat = 0.089 V
   xmtag: vds = 0.201 V, over vdsat = 0.091 V
   xmcbi: vds = 0.119 V, over vdsat = 0.004 V
   xmlai: vds = 1.458 V, over vdsat = 1.341 V
   xmlaa: vds = 0.201 V, over vdsat = 0.091 V
   xmlag: vds = 0.272 V, over vdsat = 0.157 V
   xmndp: vds = 0.158 V, over vdsat = 0.042 V
   xmta2: vds = 0.217 V, over vdsat = -0.025 V
   xmta3: vds = 0.156 V, over vdsat = 0.077 V
   xmcsa: vds = 0.487 V, over vdsat = 0.421 V
   xmla2: vds = 0.146 V, over vdsat = -0.052 V
   xmla3: vds = 0.670 V, over vdsat = 0.534 V
   xmsai: vds = 1.262 V, over vdsat = 1.133 V
   xmsaa: vds = 0.772 V, over vdsat = 0.606 V
   xmsag: vds = 0.775 V, over vdsat = 0.609 V
   xmptf: vds = 0.982 V, over vdsat = 0.852 V
   xmpdr: vds = 0.507 V, over vdsat = 0.377 V
   tail: vds = 0.119 V, over vdsat = 0.062 V
   cmfb_tail: vds = 0.204 V, over vdsat = 0.079 V
   cmfb_pair: vds = 0.212 V, over vdsat = 0.158 V
