# Test case: a [bias] key that no check reads, i_spare_ua; must fail.

[bias]
# Current that each device of the read stack must carry in the headroom check:
# the side current of a read, a 5 uA cell current on an equalization bias (architecture, section 3).
i_read_ua = 5.0
# Cell current of the schematic DC run that prints the conveyor's virtual short BL - BLB.
i_cell_ua = 5.0
i_spare_ua = 8.0

[leesa_colsel.load]   # MLL, MLR: bitline loads, VDD to BL and BLB, on while CSB is low
model = "pmos"
w = 2.0
l = 0.5
ng = 1

[leesa_colsel.m1]     # M1, M2: conveyor, sources on BL and BLB, gates cross-coupled
model = "pmos"
w = 8.0
l = 0.5
ng = 2

[leesa_colsel.m3]     # M3, M4: column select switches, A and B to DL and DLB, gate CSB; each in an n-well tied to its source
model = "pmos"
w = 8.0
l = 0.5
ng = 2

[leesa_colsel.m5]     # M5: equalizer across A and B, on while EQ is low
model = "pmos"
w = 2.0
l = 0.5
ng = 1

[leesa_csa.input]     # amplifier input: diode-connected NMOS of long L on DL and DLB (low-voltage form)
model = "nmos"
w = 8.0
l = 1.0
ng = 2

[leesa_csa.mirror]    # MML, MMR: mirror the input currents onto the latch nodes C and D (sinks to VSS)
model = "nmos"
w = 8.0
l = 1.0
ng = 2

[leesa_csa.cross]     # MXL, MXR: cross-coupled NMOS pair on C and D
model = "nmos"
w = 2.0
l = 0.13
ng = 1

[leesa_csa.small]     # M7, M8: small loads, VDD to C and D, always on
model = "pmos"
w = 0.3
l = 2.0
ng = 1

[leesa_csa.large]     # M6, M9: large loads, VDD to C and D, on while CLOCK is low
model = "pmos"
w = 2.0
l = 0.13
ng = 1

[leesa_csa.eq]        # MEQ: equalizer across C and D, on while CLOCK is high
model = "nmos"
w = 1.0
l = 0.13
ng = 1

[leesa_scdc.series]   # the detector's series devices that read C and D (step 4); the headroom check needs them
model = "pmos"
w = 1.0
l = 0.13
ng = 1
