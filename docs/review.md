# Design review: findings, tests and state

The eleven findings of the design review of the plan ("LEESA: design review of
the plan"), each with the test or run that covers it, or the step of the order
of work (architecture, section 8) that will. A state says what has run, not
what is planned.

| finding | test or run | state |
|---|---|---|
| headroom | `leesa headroom` (make headroom, in CI): load V_sat, V_SG of M1, V_SD of M3 and V_GS of the amplifier's NMOS input at 5 uA, each from its own ngspice run, at all seven corners; margin at least 100 mV. Cross-checked at tt against the stack's own DC solution. A DC run of leesa_colsel driving leesa_csa (CLOCK high) gives the equalized level of C and D, which must lie 100 mV inside the conducting range of the detector's PMOS series devices (V_SG at 1 uA). Tests: a sizing about 10 mV short of each margin fails. Step 8 makes it the sizer's first constraint, tested at ss_cold. | Runs in CI and passes (make headroom, 2026-12-23, the commit that adds leesa_csa's layout): least stack margin 161.6 mV and least level margin 480.3 mV, both at ss_cold. |
| eq-four-cells | eq bench with eq.current_ua and eq.cell_current_ua (step 9); the sizer's read condition I_cell >= 1.5 x offset_3sigma at ss_hot and ff_cold (step 8). | Not built. The hand sizes' colsel stack draws 46.2 uA at tt (headroom.xcheck.tt.stack_supply_ua of make headroom, same run) in the equalization state (both sides, no cell current), over the 30 uA eq_current limit; the sizer must bias the loads (pending row leesa:spec:eq_current). |
| eq-stuck-after-write | The timing cell's write rule (step 4); the residual bench's write-then-read case (step 10); the pattern test (step 13). | Not built. |
| faults-unbuilt | Generators write into build/ (`make views`); `make commit-views` copies the netlists into cells/; signoff's [[rebuilt]] holds cells/ equal to build/cells/. Each fault gets `build = "make views"` when it lands (steps 9, 10, 13). | [[rebuilt]] runs in every CI sign-off. No fault exists yet. |
| shrink-fault-bite | The delay equation with and without the large loads against schematic runs (step 7); the shrink_large_loads fault on sense_delay (step 9). | Not built. |
| probe-under-fault | A and B carry labels on metal in leesa_colsel's top cell and are ports of its schematic (step 1); leesa_column and leesa_macro label every probed net in their top cells (steps 5, 13); the delete_equalizer fault on residual (step 10). | leesa_colsel: built; LVS in CI matches A and B as ports. The rest is not built. |
| next-release-rows | The pending list holds todo:next rows for replica-bitline self-timing and the 8T read port (step 21). | Rows listed. |
| ci-over-budget | Each bench's CPU time in its issue's closing note; CI's own time. | CI time of step 1 measured (closing note of step 1). No bench exists yet. |
| sample-counts | `leesa compare` with the offset's sampling band (step 14); the der bench at 1.3 x noise_rms (step 11). | Not built. |
| issue-size | The order of work: 21 steps of one cell or bench each. | No test; the issues themselves. |
| area-write-parts | Write driver and precharge in leesa_wdrv (step 12); the area row on leesa_column (steps 5 and 20). | Not built. |
