# Sopab

Sopab is an analog test-observation macro for IHP SG13G2. A serial register picks one of eight internal nodes (0.3
to 1.6 V, up to 10 kohm source impedance), transmission gates pass it to a unity-gain buffer, and the buffer drives
one pad into the production tester's 5 to 50 pF and 1 Mohm. In force mode the buffer is powered down and the tester
drives the selected node from the pad through a force switch. No two channels are ever closed at once, and with pd
high the pad is high-impedance and only leaks. The analog side runs from vdda (3.0 to 3.6 V, sg13_hv devices), the
register from vddl (1.2 V), over -40 to 125 C.

```
 tck tdi tld   pd                      vddl side | vdda side
  |   |   |    |                                 |
 +--------------+ sel0..7, park +-------------+   |   en, enb   +-----------------+ amux +-----------+
 | sopab_tap    |-------------->| kit buffers |---+-->sopab_ls-->| sopab_tg x 8    |--+-->| sopab_ota |
 | (RTL)        |-------------->|             |   |     x 10    | park tg to vssa |  |   | Cc to the |
 +--------------+  frc          +-------------+   |     ^ rst   +-----------------+  |   | Ahuja node|
        ^ por_l    hold                           |     |       | sopab_force     |<-+   +-----------+
        |           |            +------------+   |     |       | drv to amux     |<-+  sense ^  | drv
        +-----------|------------| sopab_vlok |---+-----+ okb   +-----------------+  +-------|--+
                    |            +------------+   |                                         |  v
                    |                             |                              +----------------+
   pd --------------|------------> sopab_pdls ----+--> pd_h, pdb_h -> sopab_bias | sopab_pad      |--> pad
                    +------------>  pd or hold    |                  and OTA     | Rs, ESD diodes |
                                                  |                              +----------------+
```

## Results

The core (sopab_bias and sopab_ota, the cell sopab_core) is drawn by layout/sopab_core.py and every bench simulates
its extracted layout; the mux, shifters, monitor and pad network are simulated from their schematics, with junction
areas and estimated wire loads. The netlist column of the table says which: extracted core, or schematic where the
bench holds no part of the core. The model's row compares the real-number model with the extracted core, the logic
rows run the register's RTL in Icarus, and the flow rows judge the routed register. Corners: tt is 3.3 V, 27 C, vddl 1.2 V; ss_cold is 3.0 V, -40 C, vddl 1.08 V,
passives wcs; ff_hot is 3.6 V, 125 C, vddl 1.32 V, passives bcs. Each cell is the worst value at that corner (a
range for a window, mean plus and minus 3 sigma for the offset). Rows of the project's own are in
signoff/sopab.toml, the specification's in the locked limits files.

<!-- results: written by doc/results.py from the signoff reports; edit that script, not this table -->

From `signoff run signoff/sopab.toml`, `signoff run signoff/sopab_core.toml`, run on 2026-12-26.

| configuration: row | figure | limit | tt | ss_cold | ff_hot | netlist | state |
|---|---|---|---|---|---|---|---|
| sopab: settle | settle.settle_us | at most 2 us | 0.9392 | 1.134 | 0.7937 | extracted core | met |
| sopab: pm_5p | loopgain.pm_5p_deg | at least 55 deg | 84.34 | 86.34 | 81.85 | extracted core | met |
| sopab: pm_50p | loopgain.pm_50p_deg | at least 55 deg | 72.09 | 75.66 | 67.7 | extracted core | met |
| sopab: psrr_dc | psrr.dc_db | at least 60 dB | 99.97 | 110.6 | 91.44 | extracted core | met |
| sopab: psrr_100k | psrr.f100k_db | at least 30 dB | 60.44 | 59.42 | 60.34 | extracted core | met |
| sopab: psrr_1m | psrr.f1m_db | at least 30 dB | 41.78 | 41.07 | 42.33 | extracted core | met (stretch) |
| sopab: offset | offset.offset_mv | within 15 mV | -5.036 / 4.442 |  |  | extracted core | met |
| sopab: feedthrough | feedthrough.ft_db | at most -50 dB | -88.6 | -88.82 | -88.28 | extracted core | met |
| sopab: leakage | leakage.pad_leak_na | at most 100 nA | 42.63 | 37.89 | 55.73 | extracted core | met |
| sopab: power | power.power_mw | at most 1.2 mW | 0.9595 |  |  | extracted core | met |
| sopab: function_tt | channels.worst_error_mv | at most 15 mV | 0.006 |  |  | extracted core | met |
| sopab: function | channels.worst_error_mv | at most 15 mV | 0.006 | 0.018 | 0.0119 | extracted core | met |
| sopab: break_before_make | channels.bbm_gap_ns | at least 10 ns | 40.94 | 40.94 | 41.03 | extracted core | met |
| sopab: stability | loopgain.pm_min_deg | at least 55 deg | 72.07 | 75.65 | 67.68 | extracted core | met |
| sopab: startup | startup.startup_us | at most 10 us | 3.713 | 5.759 | 1.901 | extracted core | met |
| sopab: one_channel_at_most | startup.most_closed | at most 1 | 1 | 1 | 1 | extracted core | met |
| sopab: model_agreement | model.settle_error_pct | within 10 % | 2.616 | 2.023 | 4.054 | model against extracted core | met |
| sopab: logic_bench | logic.failures | at most 0 | 0 |  |  | RTL and model | met |
| sopab: logic_checks | logic.checks | at least 100 | 17629 |  |  | RTL and model | met |
| sopab: logic_reset | reset.unknown_outputs | at most 0 | 0 |  |  | RTL | met |
| sopab: flow_setup | flow.setup_slack_ns | at least 0 ns | 8.335 |  |  | routed register | met |
| sopab: flow_hold | flow.hold_slack_ns | at least 0 ns | 0.1906 |  |  | routed register | met |
| sopab: flow_violations | flow.violations | at most 0 | 0 |  |  | routed register | met |
| sopab: force_exit | forceexit.exit_us | at most 10 us | 5.169 | 7.132 | 2.468 | extracted core | met |
| sopab: force_entry | forceexit.entry_pc | at most 0.1 pC | 0.06238 | 0.07485 | 0.05034 | extracted core | met |
| sopab: force_exit_charge | forceexit.exit_charge_pc | at most 0.1 pC | 0.003279 | 0.003198 | 0.003795 | extracted core | met |
| sopab: force_reload | forceexit.reload_us | at most 2 us | 0.4464 | 0.4448 | 0.3496 | extracted core | met |
| sopab: force_most_closed | forceexit.most_closed | at most 1 | 1 | 1 | 1 | extracted core | met |
| sopab: disturbance | disturb.disturb_mv | at most 1 mV | 0.4255 | 0.4249 | 0.4543 | extracted core | met |
| sopab: settle_5p | settle.settle_us | at most 2 us | 0.9508 | 1.145 | 0.808 | extracted core | met |
| sopab: settle_50p | settle.settle_us | at most 2 us | 1.122 | 1.38 | 0.9218 | extracted core | met |
| sopab: node_bump_10p | node_bump.settle_us | at most 2 us | 0.6084 | 0.7332 | 0.4959 | extracted core | met |
| sopab: node_bump_100p | node_bump.settle_us | at most 2 us | 0.502 | 0.6845 | 0.3685 | extracted core | met |
| sopab: sink_saturation | op.sink_margin_mv | at least 100 mV | 157.9 | 186.8 | 112.1 | extracted core | met |
| sopab: saturation | op.sat_margin_mv | at least 100 mV | 156.7 | 114.8 | 165.8 | extracted core | met |
| sopab: bias_current | startup.bias_ua | 2 to 8 uA | 4.187 to 4.188 | 2.964 to 2.965 | 6.167 to 6.167 | extracted core | met |
| sopab: wake_pad | startup.wake_pad_mv | at most 300 mV | 28.64 | 40.04 | 32.1 | extracted core | met |
| sopab: dc_loop_gain | loopgain.dc_gain_db | at least 90 dB | 99.87 | 102.4 | 92.7 | extracted core | met |
| sopab: psrr_worst | psrr.worst_db | at least 30 dB | 26.71 | 26.98 | 26.1 | extracted core | pending |
| sopab: model_psrr_100k | model.psrr_100k_error_db | within 3 dB | 0.06529 | -0.139 | 1.044 | model against extracted core | met |
| sopab: model_psrr_1m | model.psrr_1m_error_db | within 3 dB | -1.14 | -1.59 | -0.8892 | model against extracted core | met |
| sopab: model_psrr_10m | model.psrr_10m_error_db | within 3 dB | -0.4625 | -0.4086 | -0.5405 | model against extracted core | met |
| sopab: model_agreement_5p | model.settle_error_5p_pct | within 10 % | 1.81 | 1.667 | 3.5 | model against extracted core | met |
| sopab: model_agreement_50p | model.settle_error_50p_pct | within 10 % | -2.297 | 1.963 | 7.443 | model against extracted core | met |
| sopab: model_force_exit | model.force_exit_error_pct | within 10 % | 0.2017 | 0.2033 | 0.2753 | model against extracted core | met |
| sopab: model_force_node | modeldc.force_node_error_mv | within 5 mV | 0.9643 | -2.644 | 2.417 | model against extracted core | met |
| sopab: model_reading | modeldc.reading_error_mv | within 0.1 mV | -0.005459 | -0.0057 | -0.01203 | model against extracted core | met |
| sopab: force_path | forcepath.path_ohm | at most 5000 ohm | 2983 | 3759 | 3026 | extracted core | met |
| sopab: force_calibration | forcepath.calibration_pct | within 10 % | 0.00184 | -29.37 | 18.35 | extracted core | pending |
| sopab: force_node | forcepath.node_error_mv | within 5 mV | 0.547 | 0.9496 | 0.3821 | extracted core | met |
| sopab: force_isolation | forceiso.isolation_db | at most -50 dB | -90.26 | -90.26 | -90.27 | extracted core | met |
| sopab: force_off | forceoff.off_na | at most 100 nA | 12.81 | 10.97 | 18.21 | extracted core | met |
| sopab: vlok_trip_up | vlok.trip_up_v | at most 1 V | 0.8707 | 0.8947 | 0.8103 | schematic | met |
| sopab: vlok_trip_down | vlok.trip_down_v | at least 0.6 V | 0.7782 | 0.824 | 0.6923 | schematic | met |
| sopab: vlok_hysteresis | vlok.hysteresis_mv | at least 20 mV | 92.59 | 70.64 | 118 | schematic | met |
| sopab: vlok_idle | vlok.idle_ua | at most 1 uA | 0.2504 | 0.2122 | 0.2761 | schematic | met |
| sopab: shifter_rise | shifter.rise_ns | at most 20 ns | 1.632 | 2.05 | 1.614 | schematic | met |
| sopab: shifter_fall | shifter.fall_ns | at most 20 ns | 0.608 | 1.015 | 0.455 | schematic | met |
| sopab: shifter_reset | shifter.reset_ns | at most 20 ns | 0.806 | 0.893 | 0.753 | schematic | met |
| sopab: switch_ron | switch.ron_ohm | at most 5000 ohm | 2622 | 3208 | 2684 | schematic | met |
| sopab: core_current | bias.idd_ua | 150 to 600 uA | 236 to 369.7 | 204.4 to 323.3 | 277.3 to 430.4 | extracted core | met |
| sopab: pad_rs | padnet.rs_ohm | at most 100 ohm | 81.45 | 88.65 | 74.77 | schematic | met |
| sopab: pad_rsn | padnet.rsn_ohm | at least 500 ohm | 1017 | 1107 | 934.1 | schematic | met |
| sopab: esd_gate | esd.gate_v | at most 5.3 V | 2.765 | 2.472 | 3.195 | extracted core | met |
| sopab: esd_drv_vdda | esd.drv_vdda_v | at most 5.3 V | 2.904 | 3.067 | 2.736 | extracted core | met |
| sopab: esd_drv_vssa | esd.drv_vssa_v | at most 5.3 V | 3.01 | 2.867 | 3.291 | extracted core | met |
| sopab_core: pm_50p | coreloop.pm_50p_deg | at least 55 deg | 72.08 | 75.66 | 67.7 | extracted core | met |

<!-- end of results -->

The drawn core is 261 by 154 um. The kit's DRC finds no error in it, LVS matches its schematic and the project's own
check of LU.b and the wide-metal spacing rules (layout/rules.py, `make rules`) finds no violation.

![sopab_core layout](doc/sopab_core.png)

The crossing corners and the mismatch runs outside CI are recorded in doc/crossings.rst. The offset row runs its 50
mismatch samples at typical in CI; runs at ss_cold and ff_hot are recorded there. signoff/pending lists what is
not met or not built yet, with its reason; CI prints it.

## Blocks

| block | file | what it is |
|---|---|---|
| sopab_tap | rtl/sopab_tap.sv | 5-bit shift register {force, en, ch[2:0]}, load on tld after exactly five shifts, switch closes on the next falling tck, park when en is 0, force only on the present selection, leaving force parks, a framing slip while forced changes nothing, clear on pd and por |
| sopab_ls | circuits/sopab_ls.spice | 1.2 to 3.3 V latch shifter with a reset that forces it open |
| sopab_vlok | circuits/sopab_vlok.spice | vddl monitor on vdda: holds switches open, buffer off and register in reset while vddl is missing |
| sopab_pdls | circuits/sopab_pdls.spice | pd or hold shifted to vdda, forced to power-down while vddl is missing |
| sopab_tg | circuits/sopab_tg.spice | hv NMOS and PMOS channel switch |
| sopab_force | circuits/sopab_force.spice | force switch from drv to amux, its PMOS in a well that follows the higher of vdda and drv |
| sopab_mux | circuits/sopab_mux.spice | eight channels, the park switch (a channel switch to vssa) and the force switch |
| sopab_bias | circuits/sopab_bias.spice | beta multiplier on rppd with start-up and power-down |
| sopab_ota | circuits/sopab_ota.spice | PMOS pair in its own well, folded cascode, PMOS output stage, Cc to the Ahuja node, switched output well |
| sopab_core | circuits/sopab_core.spice, layout/sopab_core.py | bias and OTA, the drawn core |
| sopab_pad | circuits/sopab_pad.spice | primary and secondary ESD diodes, RC-triggered clamps on drv and sense, Rs of at most 100 ohm in rppd, sense after Rs |
| sopab | circuits/sopab.spice | the analog top |

The datasheet, doc/datasheet.rst, gives the ports, the tester procedure, the model and the curves.

## Sign-off

The project needs the machine's `signoff` command: it judges every row above from the benches in signoff/sopab.toml
against signoff/sopab.limits.toml, a byte copy of the locked limits. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending; CI passes on it, and it is not a
sign-off.

CI misses its aim of 30 minutes. .ci/run on a clean clone with 8 cores took 2227 to 2424 s in three runs on
2026-12-26: 33 to 37 minutes of benches, bound by CPU and mostly transients of the whole macro (the model bench's
transistor runs, the start-up decks with their 1 ms ramps, the settle, disturb, force and node benches), then 2 to
3.4 minutes of planted faults, led by the function row's rerun of the channels bench at typical.

## Commands

    make          # builds the register and the core's layout and runs the whole channel at typical, printing worst_error_mv and bbm_gap_ns
    make test     # what CI runs: synthesis check, the project's own tests, the rules check and signoff run on each configuration in signoff/
    make crossings  # the block and macro benches at the crossing corners, outside CI
    make picture    # redraws doc/sopab_core.png from the layout
    make results    # rewrites the results table above from the last signoff reports
    make model-loads  # the model bench at typical with 5, 20 and 50 pF at the pad, outside CI
    make model-speed  # CPU time of the model's wrapper over 1 ms idle, powered down and changing channels
    make logic      # the register's self-checking testbench through the model's wrapper, in Icarus
    make reset      # the register's reset test, in Icarus
    make flow       # the register through the kit's stock OpenROAD flow into build/flow
    make flow-picture  # redraws doc/sopab_tap.png from the routed register
    make plots      # reruns the settle, loopgain, psrr and model benches and redraws the datasheet's curves

The machine needs ngspice with d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenSTA and
OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with numpy, a Python with the klayout module and numpy in
$PYTHON_EXE, signoff, and the IHP SG13G2 kit under $PDK_ROOT. `make plots` installs Debian's python3-matplotlib and
draws with /usr/bin/python3. .ci/run checks for them, installs the Debian packages it uses, runs `make test` and
prints signoff/pending. The tester's procedure and the ports are in doc/datasheet.rst; the design review is in
doc/design_review.rst and the failures met on the way in doc/failures.rst. The real-number model of the macro
(model/sopab.sv around the register and model/sopab_model.sv), its parameters at each corner, its speed and its
agreement with the transistors are in doc/model.rst.
