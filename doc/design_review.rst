Design review
=============

The plan of wealdamp was reviewed before design work, by reviewers who had the
specification and the plan only (DR1 to DR11). A second review of the plan
followed, with four cases (R2-1 to R2-4), and the plan as changed by this design
was reviewed once more by a reviewer who saw only the specification and the
changed plan (R3-1 to R3-6). The plan's layout and model sections were reviewed
last (L1 to L9), then the plan's modes (M1 to M7), the gains as built (G1 to
G6), the power-down as built (PD1 to PD6) and the whole macro, drawn (D1 to D6,
R1 to R5). Each table gives the failing case, its severity, the fix or the reason for
none, and the run or test that covers it. Runs named ``signoff sim
BENCH --corner C`` are ``signoff sim signoff/wealdamp.toml BENCH --corner C``;
"the sign-off run" is ``signoff run signoff/wealdamp.toml``, which CI repeats.
Unless an entry says otherwise, figures are from the sign-off run at commit
89ddc2e, with ota and cmfb_amp extracted from their layouts (Magic,
capacitance) and bias, cm_sense and fbnet simulated from their schematics. The
model's entries (L1, L2, L5, L8) are from the sign-off run at commit 14f6337,
which repeats every row's figure of 89ddc2e's run to the printed digit.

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
       at most 13.8 mV. The crossings (section below) hold the same rows at
       four more conditions in signoff/crossings.toml.
   * - DR2
     - pfet threshold left out of the headroom table.
     - serious
     - Wide pfets near VT in every mirror, cascode gate from a triode replica
       that may reach VSS, references with their degeneration sized for 1.62 V.
     - headroom at ss_cold on the drawn ota, pins at VCM - 0.2 V (recorded
       below): fold node 1.246 V; top source M2 VSD 0.220 V, M3 VSD 0.154 V
       (0.065 V over VDSsat on the schematic, headroom_vdsat); cascode gate
       0.120 V. ota_ac passes at ss_cold.
   * - DR3
     - Current-source noise over budget.
     - serious
     - Degenerated references for the top sources' and sinks' input currents,
       IbA and IbG small, sinks and CMC devices at low gm; node G kept fast and
       node A compensated so that each mirror's own loop settles.
     - noise at every corner prints its five largest parts (ss_hot: Rin 2 x
       25.7 %, each Rf unit 1.7 %; on the extracted ota the pair is several
       drawn devices, so its share is spread over parts); noise_100k 18.94
       nV/rtHz at ss_hot, after the changes recorded in
       doc/notes/ota-noise-100k-margin.md. sw_step (ota, drawn) and
       bias_sw_step at every corner (``make checks``): overshoot 0 % at nodes G
       and A of the ota's mirrors, 0.3 to 0.7 % in the bias.
   * - DR4
     - Voltage-mode CMFB neither accurate nor stable.
     - serious
     - Current-mode CMFB as planned; CMC devices at 6x the cmfb_amp diode, so
       that a current misfit of a few uA moves the output common mode by a few
       mV.
     - loop_cm at every corner: 57.9 to 66.3 deg; output_cm at most 5.7 mV.
   * - DR5
     - Offset row at typical only.
     - serious
     - The locked row names four corners.
     - offset, 50 samples at each corner: sigma 0.85 to 0.89 mV (0.73 to
       0.76 mV on the schematic before the layout).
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
     - thd at ss_cold: -111.4 dBc in the sign-off run; on the schematic before
       the layout -113.36 dBc at reltol 1e-5 and -113.36 dBc at 1e-6, run once
       outside CI.
   * - DR8
     - Fast, hot, low supply is tighter than slow and cold at the output.
     - minor
     - Output loads are K = 4 super-Wilsons with 2 VDSsat ~0.35 V.
     - The crossing ff_hot_1v62 (ff, 85 C, 1.62 V, high resistors): thd prints
       the load's M3 and M2 VSD at the positive peak (Crossings, below).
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
     - ota_ac at tt: 94.1 dB at 1 kHz; loop_dm at tt: 79.4 dB at 1 kHz, 14.6
       dB under the ota's gain, where the resistors' feedback factor of 1/5
       alone gives 14.0 dB (sign-off run, ota extracted).
   * - DR11
     - gm1 sized at one temperature.
     - minor
     - Pair sized for noise at ss_hot, Cc and p2 checked at ff_hot.
     - ota_ac at every corner: gm1 1.19 (ss_hot) to 2.15 mS (ff_hot), GBW 38 to
       68 MHz, p2 66 to 95 MHz on the drawn ota (79 to 115 MHz on the
       schematic).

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
     - Own row input_sequence at every corner (at most 11.6 mV); planted fault
       no_clamp, in the schematic and the layout script alike, fails it. The
       clamps were doubled after the crossing ss_cold_low latched (Crossings).
   * - R2-2
     - The rows bound to extracted layout are judged only on schematics; no run
       puts the extracted ota and cmfb_amp together in the closed loop.
     - serious
     - ota and cmfb_amp are drawn (layout/ota.tcl, layout/cmfb_amp.tcl) and
       carry their ``layout`` keys in signoff/wealdamp.toml, so every row of
       the sign-off run, the closed loop included, runs on both extracted
       netlists at every corner.
     - The sign-off run: every row but model_settling met (noise_100k 18.94,
       pm_dm 61.1, pm_cm 57.9, bandwidth 9.85 MHz worst).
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
       a trip at 50 % below it. CLP stays at 0.086 to 0.120 V after start-up,
       so the clamps are off.
     - input_seq prints clp_max_end at every corner; output_cm_icm holds the
       common mode at both ends of the input range.
   * - R3-3
     - The clamp path is a second, uncompensated common-mode loop and
       oscillates when engaged.
     - serious
     - Confirmed: 140 to 620 mV peak to peak while the pins sat at 0 V. CLP is
       now a diode node and the clamps a proportional path (12x then); no
       oscillation while held. The clamps went to 24x after the crossing
       ss_cold_low latched (Crossings).
     - input_seq prints cm_pp_held_mv (< 0.01 mV at every corner) and the
       error after the pins rise.
   * - R3-4
     - The first stage slews asymmetrically (15 uA down, ~95 uA up) and the
       common-mode dip in a 0.5 V step may reach the detector.
     - serious, unconfirmed
     - Confirmed as a common-mode excursion: 37 to 47 mV during the 0.5 V step
       and about 100 mV during the full-scale step at ss_cold, where CLP stays
       low (clp_max in the step benches). The model carries one symmetric
       differential slew rate (L1); the excursion is a datasheet figure.
     - ``model`` (up_cm_excursion_mv, down_cm_excursion_mv) and ``make
       characterise``.
   * - R3-5
     - The ADC load moved out of fbnet departs from the specification's text.
     - minor
     - Kept, with the reason written under R2-3 and in the datasheet.
     - README and datasheet.
   * - R3-6
     - Slips in the plan's budget text (18 against 20 uA of CMC current, K = 2
       saving, CMC devices called nfets) and no budget line for the CMC noise.
     - minor
     - The datasheet gives the built currents; the CMC devices are pfets. The
       noise bench prints its five largest parts: in the sign-off run at
       ss_hot they are Rin (25.7 % a side) and three Rf units (1.67 % each), so
       the CMC devices are under 1.67 % each there (3.5 % on the schematic
       before the noise change).
     - noise at every corner.

Review of the layout and model plan
-----------------------------------

L1, L2, L5 and L8 belong to the real-number model (model/wealdamp.sv) and its
bench ``model`` (benches/model.py), run by the sign-off run at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - One asymmetric slew limit makes the model's slew depend on the step's
       sign.
     - serious
     - One symmetric differential slew rate SR, the mean of both directions of a
       large-signal block run (benches/model_slew.sp: the ota with its bias and
       CM loop, the feedback network closing the loop at DC only, the model
       step's 0.125 V at the pins for 150 ns each way); the rate is read 60 to
       140 ns after each edge. The same run showed that the first stage keeps
       slewing once the drive is gone, by 181 to 327 mV, while the fold node
       of the side that lost the pair's current recharges (the pair's 176 uA
       exceeds the 103 uA that feeds each fold node, so its cascode turns off
       in a slew). A model with SR alone settled 20 to 31 % early at every
       corner (scratch runs); the model therefore carries VREC, the output
       volts it still slews once its overdrive ends, fitted as the block run's
       continuation less the model's own on the same pulse.
     - ``model`` at every corner prints sr_up_vus and sr_down_vus (2.64 and
       2.73 V/us at ss_cold, 8.60 and 8.63 at ff_hot: under 4 % apart), vrec_mv,
       and the up and down steps separately; tests/test_model.py checks the
       slew and the recovery both ways.
   * - L2
     - The non-dominant poles are not pinned finely enough for 0.1 % settling.
     - serious
     - The model's GBW and virtual-ground pole F3 are fitted so that its loop
       gain crosses unity at loop_dm's crossover with loop_dm's phase (A0 and
       p2 from ota_ac). The model runs at a 0.05 ns step and again at 0.025
       ns, and the bench fails if the figure moves over 0.5 %. The last
       extremum outside the band and the first inside it are printed for model
       and transistors. No corner is moved with a capacitor across Rf: the
       extrema nearest the band edge are the transistors' last one outside it
       at ss_cold (0.69 mV against a 0.49 mV band) and their first one inside
       it at ff_hot (0.41 mV); for a second-order loop a change of 2 degrees
       of phase margin moves a ringing extremum by about 12 %, so neither
       jumps within a couple of degrees (the estimate is analysis, not a run).
     - ``model`` at every corner: t_model_half_step_ns within 0.1 % of
       t_model_ns; the extrema in its figures.
   * - L3
     - Planted faults stop reaching the simulation once the ota is drawn.
     - serious
     - no_clamp.patch changes leaves/ota.spice and layout/ota.tcl alike and its
       build remakes the netlists and the layout; no_startup targets bias and
       three_rf targets fbnet, which stay schematic. Every net of the ota is
       labelled on metal in the top cell (layout/ota.tcl), cmfb_amp's ports
       and its tc and dvcm too.
     - Faults check, run first without the ota's ``layout`` key (3 of 3
       caught) and in the sign-off run at commit 14f6337 with both blocks
       extracted (4 of 4 caught: no_startup fails startup, no_clamp fails
       input_sequence, pair_swap fails the placement check, three_rf fails
       function at 2.9996 V/V). three_rf is the model's fault: fbnet with three
       Rf units a side moves the model's RF from 16.56 to 12.42 kohm at tt, so
       RF/RIN from 4.0 to 3.0 (-25 %), read by the model bench's fbnet run on
       the patched leaf once outside CI.
   * - L4
     - No check sees the common-centroid arrangement.
     - serious
     - layout/centroid.py reads the pair and the tail from the GDS with the
       klayout module: gate-area centroids of the VIP and VIN fingers within
       0.5 um, their spread about the common centroid within 0.5 um (A B B A
       over A B B A has coinciding centroids), the tail's gate area 0.5 +-
       0.05 each side of the axis, a dummy at each row end. The planted
       layout fault pair_swap draws the second row A B B A.
     - ``make placement`` (in ``make test``): on the drawn ota centroid_dx_um
       = 0, spread_dx_um = 0, tail_imbalance_um = 0, a dummy at each of the
       four row ends; under pair_swap spread_dx_um = 12.26 and it fails.
       tests/test_centroid.py: a known layout, a swap in either row, a tail on
       one side, a missing dummy, a missing label, a missing and three garbled
       files.
   * - L5
     - At ss_cold a step drives the top source's M3 out of saturation.
     - minor
     - The step benches print the lowest VSD of both top sources' M3 during the
       steps. At rest on the drawn ota M3 has 0.154 V at ss_cold (headroom,
       below), 0.065 V over VDSsat on the schematic.
     - ``model`` at ss_cold: m3_vsd_min_v = 0.095 V during the 0.5 V steps; ``make
       characterise`` at ss_cold: 0.068 V during the full-scale steps, which
       still settle (see the datasheet).
   * - L6
     - The mirrors' own loops are never checked on the drawn ota.
     - minor
     - sw_step and headroom read node voltages only (nodes G and A of each
       mirror; each device's VDS from its nodes); the margins over VDSsat,
       which need device names, moved to headroom_vdsat, run on the schematic.
     - ``make checks`` on the drawn ota: sw_step at every corner, steps of
       12 to 23 mV at nodes G and A of the top source, sink and load with 0 %
       overshoot; headroom at ss_cold recorded below.
   * - L7
     - Cc's plate order and MIM sizes would not pass LVS as first planned.
     - minor
     - Cc is four 25 x 25 um units and each sink's node-A capacitor two 22.4 x
       22.4 um units, in leaves/ota.spice and layout/ota.tcl alike; top plates
       on za/zb (the Rz side), bottom plates on VOP/VON.
     - LVS of signoff/ota.toml: match.
   * - L8
     - The 0.5 mV band is as tight as ngspice's default tolerance.
     - minor
     - The transistor step runs at reltol 1e-5 with a 0.05 ns maximum step.
     - Recorded once outside CI at tt: 213.989 and 214.095 ns (up, down) at
       reltol 1e-6 against 213.990 and 214.096 ns at 1e-5.
   * - L9
     - Wire-load estimates on port nets vanish when leaves are drawn.
     - minor
     - The drawn leaves lost their estimates; the wires between blocks are the
       subcircuit wires in spice/wealdamp.spice (20 fF on VIP, VIN, CMC and
       CLP, 30 fF on each output), instantiated by wealdamp and by every bench
       that builds the circuit from its blocks (ota_ac, loop_dm, loop_cm,
       sw_step, headroom, ota_alone).
     - The sign-off run.

Review of the modes plan
------------------------

The plan's section on modes (programmable gain, power-down and the control
block) was reviewed before it was built, by a reviewer who read the
specification, the plan and the landed design and worked by hand (M1 to M7).
The gains, power-down and the control block are built; the chopper is not, and
signoff/pending lists it. The control block's entries (M4, M6, M7) name the
runs of its benches on the tree committed as 35d1ee4. Unless an entry says otherwise, figures are
from the sign-off run at commit bb36d35 with ota and cmfb_amp extracted and the
other five leaves from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Single-device switches at the virtual ground are off over most of the
       pin range (ss_cold, 1.62 V, gain 4, pins at VCM + 0.3 V: summing node
       at 1.05 V).
     - serious
     - Every switch is a transmission gate of nfet_01v8_lvt and
       pfet_01v8_lvt (unit 8/0.15 and 24/0.35, pfet well at VDD), eight units
       for Rin's always-on gate and the gain-1 path, four, two and one for
       gains 2, 4 and 8, so that each gate is the same fraction of its path.
       The worst fraction is at the middle of the summing node's range, near
       0.85 V at ss_cold, where both devices are weakest.
     - Row switch_ron at gains 1, 2, 4 and 8, every corner: 3.18 % worst (ss_cold, gain 8), 1.04 % at tt, 1.54 % at ss_hot and 0.83 % at ff_hot (limit 5 %). Rows
       function_icm (gain 4) and function_icm_gains and output_cm_icm_gains
       (gains 1 and 8), the pins at VCM - 0.2 V and VCM + 0.5 V: 3.9985 V/V worst at gain 4 (ss_hot, VCM - 0.2 V); at gains 1 and 8 a gain error of -0.075 % worst (ss_hot, gain 8, VCM - 0.2 V) and an output CM error of 14.6 mV worst (ss_hot, gain 8, VCM + 0.5 V).
   * - M2
     - At gain 1 the class-A output cannot reach full scale (98 uA into Rf at
       the peak against 80 to 90 uA of load).
     - serious
     - The leaf boost adds output current at gains 1 and 2: two pfet legs a
       side mirrored from the ota's pfet reference IBN, their gates passed
       from IBN when selected and held at VDD otherwise; 83, 119 and 168 uA a side at
       gain 1 (ss_cold, tt, ff_hot), 33, 48 and 67 uA at gain 2. Gain 4 draws no
       boost current.
     - Rows function_gains and output_cm_gains (1.6 Vpp differential at 100
       kHz, gains 1, 2 and 8, every corner), function_icm_gains and
       output_cm_icm_gains (gains 1 and 8, both ends of the pin range), thd_gains
       at ss_cold: -103.5, -83.4 and -77.9 dBc at gains 1, 2 and 8 (-79.6 dBc at gain 4); gain error within 0.085 % at every gain and corner. Once outside CI at ss_cold, gain 1: THD -99.4 dBc with
       the pins at VCM - 0.2 V and -110.7 dBc at VCM + 0.5 V (``signoff sim
       thd --corner ss_cold --at gset=1 --at icm_shift=-0.2,0.5``). Row
       supply_current at gain 4: 0.715 mA at tt; at gains 1 and 2 the supply bench reads 0.953 and 0.810 mA at tt (``signoff sim supply_corners --at gset=1,2,4``, outside CI).
   * - M3
     - In power-down the start-up branch draws about 70 uA and can never
       release.
     - serious
     - PD (pd_drv's PDN and PDX) holds the latch SU at VDD and opens the
       sense with a series pfet (XMSW) between G and the sense, and pulls the
       core's G to VDD and VN to VSS; all let go on PD's one edge, so the
       sense finds the zero-current state and the start-up fires as on a
       supply ramp.
     - Sign-off run at commit b0d10d3: row power_down_current_tt 0.0026 uA
       at tt (limit 1), power_down_current 0.530 uA worst (ff_hot, limit 10);
       the start-up's branches read 3 to 5 pA at every corner (bench
       pd_supply). Rows wake_up, wake_up_gains and wake_up_icm_gains, three
       power-down cycles in one run: 2.66 us worst (ss_cold, gain 8, pins at
       VCM - 0.2 V; limit 10), and SU falls to VSS after every release.
       Fault pd_sense (the sense wired to G again, its switch left out) draws
       17.4 uA at tt in power-down, 13.9 uA of it in the start-up's branches
       (``signoff sim pd_supply --corner tt`` on the patched copy, commit
       97d5a51), and fails power_down_current_tt.
   * - M4
     - A running clock alone breaks the 1 uA power-down budget.
     - serious
     - PD turns off every branch on VDD, and the pin buffers (gain_drv,
       pd_drv) are static CMOS on VDD. The control block runs on VDDD and
       gates its own clock with the kit's sky130_fd_sc_hd__dlclkp_1 whenever
       nothing counts (in power-down and once ready), so its 20 flip-flops
       stay still and its current stays off VDD.
     - On VDD: power_down_current above, with the gain pins held (a pin high
       at gain 4); the buffers' leakage is 0.53 uA at ff_hot, nearly all of
       the figure. On VDDD at 50 MHz (bench ctrl_flow, the routed netlist's
       activity in report_power at the typical Liberty): 0.72 uA idle with the
       clock gate closed, 52.2 uA while counting. The self-checking bench
       checks that no output moves with the clock stopped, and the flow's
       timing covers the gate's enable (ctrl_setup_slack_slow 9.943 ns).
   * - M5
     - A chopper sampled always in one phase removes no offset.
     - minor
     - Not built yet (the chopper).
     - signoff/pending: chopper.
   * - M6
     - Standard cells as transistors make the mode benches too long for CI.
     - minor
     - The logic runs in the transistor bench through d_cosim (Icarus), its
       bridges feeding gain_drv's and pd_drv's transistor inverters through 1
       kohm with 1 ns edges at VDDD's levels.
     - Bench ctrl_cosim at every corner: a wake-up at gain 4, changes to gains
       1 and 8 and a power-down cycle, 28 us at 50 MHz, in 3 to 4 minutes a
       corner; rows ready_gain (-0.027 % worst, ss_cold, gain 8) and
       ready_output_cm (5.68 mV worst, ff_hot).
   * - M7
     - Logic current eats the supply row's margin.
     - minor
     - The control block on VDDD, its clock gated when idle; the supply row
       stays the amplifier's.
     - Row supply_current on VDD at tt (0.715 mA at b0d10d3, the logic not on
       it); the logic's current printed apart by ctrl_flow: 0.72 uA idle and
       52.2 uA counting at 50 MHz. The pins' levels between VDDD and VDD: the
       level shifters of D3, rows supply_current_split and
       supply_current_split_rev.

Review of the gains as built
----------------------------

The gains as built (leaves fbnet, gain_drv and boost, with lead capacitors
across the feedback paths and boost legs mirrored from IBN) changed the plan in
its details, and a reviewer who saw only the specification, the plan and a
description of the gains as built tried to break it (G1 to G6). It worked by
hand and with single-device ngspice checks on the kit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The gain pins cross from the control block's supply VDDD to VDD with
       no level shifter: with VDD at 1.98 V and VDDD at 1.62 V a high pin
       leaves gain_drv's first pfet at 0.36 V of VSG, about 18 uA at ff,
       85 C, over the power-down budget.
     - minor
     - Fixed: the pins arrive with their complements (S1B, S2B, S4B, S8B)
       from the control block on VDDD, and gain_drv shifts each pair to VDD
       with a cross-coupled stage (input nfets from the pins, latch pfets on
       VDD), so no pfet's gate sits at a pin's level; see D3.
     - Rows pin_buffers_awake_split and pin_buffers_awake_split_rev at every
       corner (0.487 and 0.241 uA at ff_hot, at most 10), supply_current_split
       and supply_current_split_rev at tt; signoff/gain_drv.toml's row at both
       splits and with VDDD off.
   * - G2
     - All gain pins low (the control block in reset, or VDDD down) leaves
       the loop open and the outputs rail.
     - minor
     - gain_drv closes the gain-4 path while no pin is high (S4 or none of
       S1, S2, S8); the gain changes keep make before break through it.
     - Row function_default (every pin low, every corner): gain error -0.069 % worst (ss_cold).
   * - G3
     - The boost legs' currents were stated as 4x and 6x IBN; at L = 0.5 the
       lower threshold makes them larger, and the drive at ss_cold with the
       pins at VCM - 0.2 V rests on them.
     - minor
     - Leg widths set from the supply bench at gains 1, 2 and 4 at every
       corner (the currents in leaves/boost.spice and the datasheet); the
       legs' sources sit at VDD, their gates switched, so no switch drop
       sets the current.
     - THD at gain 1, ss_cold, pins at VCM - 0.2 V: -99.4 dBc (M2); the
       datasheet's supply current at every gain and corner.
   * - G4
     - Switching the boost legs kicks IBN by ~0.1 V, and with it every pfet
       source of the ota.
     - minor
     - 2 pF of MIM from IBN to VDD in boost.
     - Bench gain_step prints the output common mode's largest excursion in
       each change. This entry first read 9.7, 9.0 and 7.2 mV, ten times too
       small: the sign-off run at commit b0d10d3 reads at most 99.7 mV from
       VCM (4 to 1, ff_hot), 127.3 mV (1 to 8, ff_hot) and 72.1 mV (8 to 1,
       ff_hot), and the run at bb36d35 read within a few mV of these. With
       the legs switched at their sources and no hold on IBN, the 1 to 8
       change moved it 95 to 132 mV, so these figures do not show the hold
       shrinking the excursion, as this entry claimed. gain_step does not measure when the common mode is
       back within 25 mV of VCM; the control block's transistor bench, which
       checks the output common mode after each rise of ready, will.
   * - G5
     - Closing a path shares its lead capacitor's charge into the summing
       node: 8 to 1 at the output's peak puts ~0.34 V differential on the
       pair.
     - minor
     - A third change, 8 to 1, in the gain-change bench, held to the same 2
       us; the control block's settling count will be set from the worst of
       the three.
     - Rows gain_change_4to1, gain_change_1to8 and gain_change_8to1, every
       corner: 0.21, 0.46 and 0.27 us worst (ss_cold) for 4 to 1, 1 to 8 and 8 to 1 (limit 2 us).
   * - G6
     - The CPU budget of the plan (about 23 CPU-minutes) is stale with a row
       at every gain.
     - minor
     - Each row's runs are separate jobs (signoff runs one process a corner,
       gain and common mode); THD at gains 1, 2 and 8 runs at ss_cold only.
     - CI time on 8 cores: the sign-off run of signoff/wealdamp.toml took 739 s and pytest 220 s (345 tests) on 8 cores; the longest single runs are thd (about 5 minutes) and the model bench (about 5 minutes a corner).

Review of the power-down as built
---------------------------------

Power-down as built (pd_drv; pulls in bias, ota and cmfb_amp; the start-up's
latch held and its sense opened; gain_drv's NAND stages opening every path; the
outputs held at VSS; the bias cascodes' gate A held at VSS rather than VDD)
changed the plan in its details, and a reviewer who saw only the specification,
the plan and a description of the power-down as built tried to break it (PD1 to
PD6). It worked by hand and with single-stage and single-device ngspice checks
on the kit; it had no netlist of the amplifier. Unless an entry says otherwise,
figures are from the sign-off run at commit b0d10d3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PD1
     - PD driven from a logic supply VDDD of 1.62 V while VDD is 1.98 V
       leaves pd_drv's first pfet at 0.36 V of VSG: 10.8 uA at ff, 85 C in that
       stage alone, over the 10 uA budget (the reviewer's single-stage deck;
       0.15 uA at a 0 V split).
     - major once VDDD exists
     - Fixed: PD arrives with its complement PDB, and pd_drv shifts the pair
       to VDD with a cross-coupled stage; only nfet gates and the fail-safe's
       long pfets (L 2) see the pins; see D3.
     - Rows power_down_current_split and power_down_current_split_rev at every
       corner (0.530 and 0.258 uA at ff_hot, at most 10; at most 1 at tt);
       signoff/pd_drv.toml's row at both splits.
   * - PD2
     - With VDDD off while VDD is on, the driver leaves PD near VSS or
       floating: the part wakes (0.7 mA) or pd_drv's first stage conducts (59
       uA at tt, 183 uA at ff_hot with PD at mid-rail, the reviewer's deck).
     - minor now
     - Fixed: with PD and PDB both low (VDDD off) two series pfets (L 2) pull
       the shifter into power-down and its latch holds it there.
     - Rows power_down_vddd_off, power_down_vddd_off_outputs and
       power_down_vddd_lost at every corner (0.53 uA at ff_hot, outputs at
       VSS); the fault no_failsafe (signoff/pd_drv.toml), which removes the
       pair: VDDD lost while awake then leaves the part awake.
   * - PD3
     - The outputs held at VSS pull the summing node to G Vpin/(1 + G) as
       soon as a path closes, below the pair's input range at ss_cold with the
       pins at VCM - 0.2 V; the wake-up might rest on the common-mode loop alone
       and be slow.
     - minor
     - None needed: the start-up clamps and the common-mode loop bring it
       back as on a supply ramp.
     - Row wake_up_icm_gains (gains 1 and 8, pins at VCM - 0.2 V and VCM +
       0.5 V, every corner): 2.66 us worst (ss_cold, gain 8, VCM - 0.2 V),
       against 2.62 us at gain 4 with the pins at VCM.
   * - PD4
     - Rows not shown at every corner: the wake-up at ff_hot and at gain 2,
       the power-down current at ff, -40 C; the ota's layout changed, so its
       DRC, LVS and every extracted row were stale.
     - coverage
     - The whole sign-off run on the new layouts; pd_supply and wake at the
       four crossings. Gain 2's wake-up has no row: its path and boost leg lie
       between gains 1 and 4, which have rows.
     - Sign-off run at b0d10d3, every row met (37 of 37); signoff/ota.toml
       and signoff/cmfb_amp.toml SIGNOFF PASS. Crossings: section Crossings
       in power-down below.
   * - PD5
     - The pair's tail and the folding nodes fa, fb are left to leakage in
       power-down (tail, top sources, CMC devices and cascodes all off), and
       the sense's node between its switch and XMSS and SUH are held only by
       leakage and a diode; the 45 to 50 us window may not be steady state.
     - minor
     - An nfet pull (W 1 L 0.5, PDX) on the tail: with the pair's gates at
       the pins it takes fa and fb with it. The sense's node has no gate on
       it, and SUH is its diode's gate and drain, so neither carries a
       current path.
     - Layout and LVS with the tail's pull (signoff/ota.toml, SIGNOFF PASS);
       power_down_current as above, the currents 25 to 30 us after PD's rise.
       A steady state further out was not run.
   * - PD6
     - The inputs' sources see more than the datasheet's 71 nA at the top of
       the pin range: the open gates' lvt nfets see a larger drop.
     - minor
     - The datasheet states the figure at both ends of the pin range.
     - ``signoff sim pd_supply --corner ff_hot --at
       icm_shift=-0.2,0,0.5`` at commit 97d5a51: 46, 70 and 200 nA.

Review of the whole macro, drawn
--------------------------------

The plan's section 10 (the six leaves still simulated from their schematics
drawn, and the whole macro with its LEF) was reviewed by hand against the kit's
models and the drawn ota and cmfb_amp, with the gains and power-down as landed
(D1 to D6), and the landed gains and power-down were reviewed from a clean-clone
CI run and sign-off runs at other amplitudes (R1 to R4), and the bias's start-up
from the specification, the changed plan and the bias leaf (R5). The six leaves are now
drawn (layout/bias.tcl, cm_sense.tcl, fbnet.tcl, gain_drv.tcl, boost.tcl,
pd_drv.tcl), each with a configuration of kind analog (signoff/LEAF.toml: DRC,
LVS, extraction and one row on the block alone), and every row of
signoff/wealdamp.toml runs on the eight extracted leaves. The top cell, its LEF
and the macro's configuration are the next step. Figures are from the
sign-off run of `.ci/run` on a clean clone of commit 66d9fa9 unless an entry
names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - One-unit Rin and a one-unit gain-1 path cannot share a centroid, and
       the gain rows never saw mismatch. The review used a body mismatch of
       0.0355/sqrt(W L) (3 sigma 1.07 % at gain 1); the kit's models on this
       machine (libs.tech/combined) carry 0.0206/sqrt(W L) for the body and
       0.063/sqrt(W) for the head.
     - serious
     - Rin of two half units a side and each path of 2G half units (W 2.85 L
       16.92, 2.07 kohm), every unit of both sides in one array (layout/fbnet.tcl:
       two rows of 16 columns a side and a dummy at each end, each side's Rin
       and paths on one centroid, the sides mirrored). By hand: 0.25 % a unit,
       3 sigma of the gain error 0.74 % at gain 1 and 0.55 % at gain 8; CMRR
       three-sigma 42.6 and 58.2 dB. The lead capacitors stay: the extraction
       adds 4.6 to 6.2 % to each (plate-to-plate wiring) and about 5 % to the
       summing node's capacitance to fixed nets, which cancel in
       Cf Rf = Cs (Rin || Rf).
     - Rows gain_error_mm_g1 and _g8 (50 fixed-seed samples at tt and
       ss_cold, 3 sigma at most 1 %: 0.65 and 0.60 % worst), cmrr_mm_g1 and _g8
       (worst sample at least 42 and 58 dB: 42.02 dB, and 55.90 dB at ss_cold
       sample 2, which misses: signoff/pending, the gates' mismatch left out of
       the limit); the placement check
       on fbnet's array (`make placement`, offset 0 um) and the fault
       fbnet_swap in signoff/fbnet.toml (a gain-8 and a gain-4 unit swapped:
       DRC and LVS pass, placement fails at 0.83 um); signoff/fbnet.toml's
       gain row at every gain and corner.
   * - D2
     - The wires' resistance in series with the units is seen by no run.
     - serious
     - The feeds inside fbnet are wide metal4; layout/fbnet.tcl prints each
       feed's and jumper's resistance from its drawn geometry and fails over
       0.1 % of a unit (4.14 ohm). Between the blocks, spice/wealdamp.spice's
       subcircuit feeds puts 2 ohm in series with INP, INN, VIP, VIN and 3 ohm
       with OUTP and OUTN, so every function row runs with them.
     - fbnet.tcl's printout at every `make layout` (worst 2.54 ohm, the feed
       from VOP to the gain-1 path); the function rows on wealdamp_blocks.
   * - D3
     - Level shifters in a one-supply logic flow shift nothing (G1, PD1, PD2).
     - serious
     - The shifters are transistors in gain_drv and pd_drv: a cross-coupled
       stage on VDD from the pin and its complement (new pins S1B, S2B, S4B,
       S8B, PDB from the control block), no pfet gate at a pin's level; with PD
       and PDB both low two series pfets (L 2) pull pd_drv into power-down.
     - Rows power_down_current_split(_rev), supply_current_split(_rev),
       pin_buffers_awake_split(_rev), power_down_vddd_off(_outputs),
       power_down_vddd_lost(_outputs), ctrl_complements_rtl/gl;
       signoff/gain_drv.toml and signoff/pd_drv.toml (the block's VDD
       current at both splits and with VDDD off); the fault no_failsafe.
   * - D4
     - The macro's configuration cannot run as planned: spice/wealdamp.spice
       holds ideal wire capacitors and benches probe hierarchical device names.
     - minor
     - Part now: pd_supply no longer reads the bias's devices (the drawn bias
       renumbers them); its strap meters stand for them. The split of
       spice/wealdamp.spice into leaves and an include of estimates comes with
       the top cell.
     - With the top cell.
   * - D5
     - bias's XCA (32 x 32 um) is over the MIM generator's 30 um side.
     - minor
     - Two MIM units of 22.6 x 22.6 um (2.08 pF at tt). The bias's three
       ideal wire capacitors (IBN, IBP, IBC, 50 fF each) moved to
       spice/wealdamp.spice (bias_wires), since LVS refuses ideal elements.
     - LVS of signoff/bias.toml (47 devices); wake at ss_cold 2.6182 us before
       and 2.6152 us after (copies of the tree that differ only in XCA, schematic
       bias); the wake rows of `.ci/run` on a clean clone of commit 66d9fa9 at ss_cold: 2.84 us at gain 4, 2.88 us worst (limit 10).
   * - D6
     - The LEF must block metal5 over the core.
     - minor
     - With the top cell.
     - With the top cell.
   * - R1
     - The gains took the noise margin to 5.0 % (19.01 nV/rtHz at ss_hot).
     - serious
     - Open. A wider, shorter pair (1000/0.45 at the same gate area, 10 %
       more pair current) with twice the top sources' gate area read 17.98
       nV/rtHz at ss_hot on the eight extracted leaves, but is not taken yet:
       on it, ota_ac's Newton-first operating point landed the bias in its
       zero-current state on the extracted netlist (the model bench's open-loop
       gain read -30 dB), and the whole sign-off was not run on it.
     - signoff/pending: noise_margin; noise_100k reads 19.05 nV/rtHz at ss_hot
       (limit 20, the aim 18.0).
   * - R2
     - The model agrees on the 0.5 V step it is fitted to, not on others.
     - serious
     - Open. A first stage that saturates (C dy/dt = -Imax tanh(gm vx / Imax)
       - y/R1) with the OTA's zero and fourth pole, fitted to loop_dm's loop
       gain, read the 0.25, 0.5 and 1.6 V steps within 10 % at tt, ss_hot and
       ff_hot and 11.46 % (0.5 V) at ss_cold: the model has no memory of the
       fold node's collapse during a slew. Not taken yet: its bench costs 35 to
       48 CPU-minutes a corner, and the sign-off was not run with it.
     - signoff/pending: model_steps; model_settling reads 9.27 % worst (tt) (locked
       limit 15, the aim 10).
   * - R3
     - Recorded runs are stale.
     - minor
     - Mismatch at gains 1 and 8 is now a row (D1). make crossings whole, make
       checks and the full-scale step are rerun on the drawn macro, with the top
       cell.
     - gain_mm's rows; the rest with the top cell.
   * - R4
     - gain_step does not measure the output common mode's return within 25 mV
       after a change.
     - minor
     - The control block's transistor bench does: after each rise of ready the
       output common mode within 25 mV of VCM.
     - Row ready_output_cm (bench ctrl_cosim, every corner): 5.83 mV worst (ff_hot).
   * - R5
     - Bias kept a zero-current state at tt, 1.62 V, -40 C; under the first fix a 1.98 to 1.62 V step starved it 25 us.
     - serious
     - Start-up floor of four long pfets; doc/notes/bias-zero-current-state.md.
     - Rows restart, zero_state, bias_states.

Found on the way, with the drawn leaves and the mismatch runs:

- At gain 1, ss_cold, three of 50 mismatch samples stayed latched at VSS after
  a supply ramp (the latch of doc/notes/ota-clamp-crossing.md). The start-up
  detector's diode in cmfb_amp is now W 1 (was 2), so the clamps are 48x it;
  doc/notes/cmfb-clamp-ratio-mismatch.md. Covered by gain_mm's rows at ss_cold
  (every sample must start) and input_seq at every corner.
- optran's supply ramp with trapezoidal steps left one sample's extracted
  capacitors ringing, and ngspice's fallback took the moving state as the
  operating point (offset and psrr at ss_cold, sample 9). The benches that take
  their operating point from optran and run no transient integrate with gear;
  doc/notes/optran-trapezoidal-ringing.md.

Layout against the plan
-----------------------

Where the drawn layouts depart from architecture.md section 7, at commit
89ddc2e:

- The MIM capacitors (Cc, the node-A capacitors) sit in bands above and below
  the device rows, not over the devices: the rows' wiring channels use metal3
  tracks and metal4 columns over the device area. The ota measures 236.1 x
  206.9 um (48,853 um2) against the plan's estimate of ~150 x 120 um (~18,000
  um2), 2.7 times; with the power-down pulls (commit b0d10d3) it measures
  236.65 x 216.5 um (51,235 um2), 2.8 times. No row of the specification binds
  area; the extracted netlist carries the capacitance of the longer wires, and
  every row is met on it.
- Guard rings: every kit device but the input pair's fingers and dummies
  carries the generator's own ring (guard = 1), and each row of the input pair
  has one p-tap ring round it; there is no separate n-well
  and p-substrate ring round each side. The pair's dummies and tap rings return
  on their own metal net (VSSP) that meets VSS only at the VSS label, as the plan
  asks, but both sit in the one p-substrate, so substrate current from the
  output stage is not kept off the pair's bulk by a ring of its own.
- cmfb_amp (layout/cmfb_amp.tcl): the two diode loads XMLA and XMLB are one
  finger each (nf = 1) and sit side by side, not interdigitated; their
  mismatch moves the CMC current, which the output common-mode rows hold on the
  extracted netlist (output_cm at most 5.7 mV), and the kit's mismatch model
  has no position term.

Crossings beyond the locked corners
-----------------------------------

The specification's ranges allow process, temperature, supply and the passives'
corner to cross in ways the four locked corners do not. ``make crossings`` runs
each block's shortest bench once at four crossings (signoff/crossings.toml; ``signoff
sim``, outside CI) with ota and cmfb_amp extracted from their layouts and bias,
cm_sense and fbnet from their schematics. The pins' common mode runs at both
ends of its range (VCM - 0.2 V and VCM + 0.5 V) in ``tran``; the supply's ends
are the crossings' own. Figures from ``make crossings`` at commit 89ddc2e (log
build/crossings/crossings.log, not committed):

- ss_cold_low: ss, -40 C, 1.62 V, low resistors and capacitors
- ff_hot_1v62: ff, 85 C, 1.62 V, high resistors and capacitors (DR8)
- ff_cold: ff, -40 C, 1.98 V, low resistors and capacitors
- ss_hot_1v98: ss, 85 C, 1.98 V, low resistors and capacitors

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Figure (bench)
     - ss_cold_low
     - ff_hot_1v62
     - ff_cold
     - ss_hot_1v98
     - Limit
   * - gain, V/V, pins at VCM (tran)
     - 3.9998
     - 3.9993
     - 3.9998
     - 3.9997
     - 3.96 to 4.04
   * - output CM error, mV, VCM - 0.2 / VCM / VCM + 0.5 (tran)
     - 15.7 / 4.2 / 5.3
     - 2.4 / 2.7 / 10.6
     - 4.4 / 0.7 / 7.2
     - 4.6 / 8.3 / 15.6
     - at most 25
   * - start-up, us, worst of the three (tran)
     - 10.8
     - 10.5
     - 8.4
     - 10.5
     - at most 20
   * - OTA DC gain, dB (ota_ac)
     - 116.0
     - 113.1
     - 118.6
     - 115.0
     - at least 66
   * - gm1 mS, GBW MHz, p2 MHz (ota_ac)
     - 2.07, 65.7, 91.4
     - 1.18, 37.5, 68.9
     - 2.16, 68.8, 105.2
     - 2.18, 69.5, 91.2
     -
   * - bandwidth, MHz (cl_ac)
     - 17.1
     - 9.67
     - 18.0
     - 18.3
     - at least 3
   * - noise at 100 kHz, nV/rtHz (noise)
     - 12.65
     - 19.13
     - 12.79
     - 16.23
     - at most 20
   * - noise at 1 kHz, nV/rtHz (noise, stretch)
     - 47.5
     - 64.3
     - 50.5
     - 61.8
     - at most 60
   * - pm_dm, deg (loop_dm)
     - 60.7
     - 69.6
     - 63.4
     - 60.0
     - at least 55
   * - pm_cm, deg (loop_cm)
     - 55.5
     - 67.0
     - 59.4
     - 57.1
     - at least 45
   * - THD, dBc (thd)
     - -116.2
     - -113.3
     - -119.9
     - -121.9
     - at most -60
   * - output peak V; min VSD of load M3 / M2, V (thd)
     - 1.195; 0.263 / 0.162
     - 1.205; 0.221 / 0.194
     - 1.378; 0.439 / 0.163
     - 1.388; 0.362 / 0.230
     -
   * - output CM error after inputs held at 0 V, mV; CLP after, V (input_seq)
     - 15.7; 0.100
     - 2.3; 0.106
     - 4.3; 0.087
     - 4.6; 0.121
     - at most 25
   * - bias mirror step overshoot, % (bias_sw_step)
     - 0.73
     - 0.46
     - 0.75
     - 0.49
     -

Every figure is within the specification's limits at every crossing. What the
crossings found, and what was done:

- ss_cold_low latched. Before the clamps were widened, the first stage stayed
  latched after start-up with the pins low: input_seq and tran at VCM - 0.2 V
  read 785 mV, both outputs at VSS with CLP at 0.74 V. The noise change had
  raised the pair and the top sources by 10 %, and low resistors raise the top
  sources' degenerated input currents by about 15 % more, so the fold nodes put
  more current into the first-stage outputs than the sinks and the 12x clamps
  could take. Mend: clamps at 24x the detector's diode (XMCLA and XMCLB W = 48,
  leaves/ota.spice and layout/ota.tcl; doc/notes/ota-clamp-crossing.md). The
  case is kept: signoff/crossings.toml holds input_sequence and output_cm_icm at
  every crossing, and CI runs it with the ota extracted (``make test``).
- ff_hot_1v62, noise. 19.13 nV/rtHz is above the 19.0 that the locked corners
  keep for the layout's share, and under the 20 nV/rtHz limit; high resistors
  at 85 C give Rin its largest thermal noise while ff at 1.62 V leaves the bias
  core its lowest current (gm1 1.18 mS). Not mended: the row is met.
- DR8, the output load's headroom at the positive peak (ff, 85 C, 1.62 V): the
  outputs reach 1.205 V with 0.221 V across the load's M3 and 0.194 V across M2,
  and THD stays at -113.3 dBc.
- pm_cm is lowest at ss_cold_low (55.5 degrees) and pm_dm at ss_hot_1v98 (60.0
  degrees), both with low capacitors; both hold their limits with 10 and 5
  degrees.

Crossings at gains 1 and 8
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` also runs tran, cl_ac, loop_dm and loop_cm at gains 1 and 8
at the four crossings. Figures from ``make crossings`` at commit fe74a8f (the
gains built, ota and cmfb_amp extracted, the other five leaves from their
schematics; log build/crossings/crossings.log, not committed). The gain-4
figures of that run, in the table above at commit 89ddc2e, moved where the gains
changed the loop: bandwidth 6.4 to 12.3 MHz, pm_dm 70.8 to 81.0 and pm_cm 53.8
to 65.2 degrees, noise 12.8 to 19.2 nV/rtHz, THD -75.1 to -119.9 dBc (ss_cold_low
the worst), output CM error at most 15.7 mV; every one within its limit.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Figure (bench), gain 1 / gain 8
     - ss_cold_low
     - ff_hot_1v62
     - ff_cold
     - ss_hot_1v98
     - Limit
   * - gain error, %, pins at VCM - 0.2 V (tran)
     - 0.021 / -0.014
     - -0.019 / -0.083
     - -0.006 / -0.024
     - -0.008 / -0.021
     - +-1
   * - gain error, %, pins at VCM + 0.5 V (tran)
     - 0.042 / -0.011
     - -0.018 / -0.081
     - -0.010 / -0.019
     - -0.009 / -0.017
     - +-1
   * - output CM error, mV, VCM - 0.2 / VCM + 0.5 (tran)
     - 8.8, 2.1 / 20.4, 6.2
     - 0.3, 7.7 / 3.2, 11.3
     - 3.0, 4.4 / 4.8, 8.1
     - 6.3, 13.1 / 4.1, 16.3
     - at most 25
   * - bandwidth, MHz (cl_ac)
     - 19.0 / 7.76
     - 9.71 / 4.07
     - 18.6 / 7.85
     - 18.9 / 8.06
     - at least 3
   * - pm_dm, deg (loop_dm)
     - 83.1 / 74.9
     - 95.0 / 82.3
     - 87.3 / 76.5
     - 81.7 / 74.0
     - at least 55
   * - pm_cm, deg (loop_cm)
     - 57.2 / 54.2
     - 70.6 / 65.5
     - 62.8 / 57.9
     - 60.4 / 55.5
     - at least 45

Every figure holds its limit at both gains and every crossing. The output
common mode at gain 8 with the pins at VCM - 0.2 V and low resistors (20.4 mV at
ss_cold_low) is the nearest to its limit: the summing node sits lowest at gain
8 and the tail has the least room there.

Crossings in power-down
~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` also runs pd_supply and wake at the four crossings, gain 4.
Figures from ``signoff sim signoff/crossings.toml pd_supply --corner C`` and
``signoff sim signoff/crossings.toml wake --corner C`` for each crossing C (the
two benches that ``make crossings`` runs for power-down), on the design of
commit b0d10d3, ota and cmfb_amp extracted; the other benches of ``make
crossings`` were not rerun with power-down.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Figure (bench)
     - ss_cold_low
     - ff_hot_1v62
     - ff_cold
     - ss_hot_1v98
     - Limit
   * - supply current with PD high, uA (pd_supply)
     - 0.0003
     - 0.258
     - 0.0011
     - 0.0092
     - 10
   * - of it the pin buffers, uA
     - 0.00004
     - 0.257
     - 0.0006
     - 0.0083
     -
   * - the inputs' sources in power-down, nA, pins at VCM
     - 0.001
     - 47.9
     - 0.06
     - 2.6
     -
   * - wake-up, worst of three cycles, us (wake)
     - 1.80
     - 1.49
     - 0.95
     - 1.07
     - 10

The latch node SU fell to VSS after each of the three releases at every
crossing. Every figure holds the limits of the locked corners' rows.

Recorded run: headroom at ss_cold
---------------------------------

The operating point of the ota's current sources and mirrors (side a; side b is
its copy), the cmfb_amp tail and pair, and the voltages across the bias outputs,
at ss_cold (ss, 1.62 V, -40 C, high resistors) with the pins at VCM - 0.2 V.
``make checks`` at commit 89ddc2e ran ``signoff sim signoff/wealdamp.toml
headroom --corner ss_cold`` on the drawn ota and cmfb_amp (each VDS from node
voltages) and ``signoff sim signoff/wealdamp.toml headroom_vdsat --corner
ss_cold --schematic`` for the margins over VDSsat, which need the schematic's
device names. The M2 devices of the super-Wilson mirrors sit at their VDSsat by
design (IF/IR of 10 to 26), and the cascode bias sink is in triode because the
replica puts the cascode gate near VSS at this corner, as planned. Devices carry
their names in leaves/ota.spice (xmta2 and xmta3 are M2 and M3 of the top
source, xmsa* the sink, xmla* the output load, xmcbi the cascode bias sink,
xmndp the feed of the pfet reference).

::

   drawn ota and cmfb_amp (headroom)     schematic (headroom_vdsat)
   vocm_err_mv   = -11.6                 -17.4
   fold_v        = 1.246                 1.245
   first_stage_v = 0.758                 0.758
   vcasp_v       = 0.120                 0.120
   top_node_a_v  = 0.191                 0.183
   ibn_v         = 0.342                 0.342
   ibp_vsd       = 0.959                 0.959
   ibc_vsd       = 0.850                 0.850
   device   |vds| drawn   over vdsat, schematic
   xmsa2    0.202         -0.067
   xmsa3    0.556          0.492
   xmtai    0.980          0.878
   xmtaa    0.191          0.072
   xmtag    0.203          0.085
   xmcbi    0.120          0.004
   xmlai    1.464          1.341
   xmlaa    0.209          0.091
   xmlag    0.280          0.157
   xmndp    0.147          0.042
   xmta2    0.220         -0.021
   xmta3    0.154          0.065
   xmcsa    0.488          0.421
   xmla2    0.142         -0.052
   xmla3    0.679          0.542
   xmsai    1.258          1.133
   xmsaa    0.779          0.606
   xmsag    0.775          0.609
   xmptf    0.982          0.852
   xmpdr    0.485          0.377
   tail     0.116          0.058
   cmfb_tail 0.200         0.073
   cmfb_pair 0.218         0.171
