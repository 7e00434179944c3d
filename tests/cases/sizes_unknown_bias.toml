# Test case: a [bias] key that no check reads, i_spare_ua; must fail.

[bias]
i_load_ua = 8.0     # each bitline load, while the column is selected
i_sink_ua = 12.0    # each data-line sink
v_dl_v = 0.25       # data-line level that VBP holds
i_cell_ua = 5.0     # cell current of the checks
i_spare_ua = 8.0    # a key that no check reads

[leesa_colsel.switch]   # MSL, MSR: select switches of the loads, gate CSB
model = "pmos"
w = 2.0
l = 0.13
ng = 1

[leesa_colsel.load]     # MLL, MLR: bitline loads, current sources from VBL
model = "pmos"
w = 8.0
l = 1.0
ng = 2

[leesa_colsel.m1]       # M1, M2: conveyor, sources on BL and BLB, gates cross-coupled
model = "pmos"
w = 4.0
l = 0.15
ng = 2

[leesa_colsel.m3]       # M3, M4: column select switches, A and B to DL and DLB, wider than M1 for gm(M3) > gm(M1)
model = "pmos"
w = 5.0
l = 0.15
ng = 2

[leesa_colsel.m5]       # M5: equalizer across A and B, on while EQ is low
model = "pmos"
w = 0.5
l = 0.13
ng = 1

[leesa_csa.inverter_p]  # MKP, MKN: CLKB from CLOCK
model = "pmos"
w = 1.0
l = 0.13
ng = 1

[leesa_csa.inverter_n]
model = "nmos"
w = 0.5
l = 0.13
ng = 1

[leesa_csa.sink]        # MSL, MSR: small sinks from VBN, always on
model = "nmos"
w = 4.0
l = 1.0
ng = 1

[leesa_csa.large_sink]  # MGL, MGR: large sinks from VBN, on while sensing
model = "nmos"
w = 4.0
l = 1.0
ng = 1

[leesa_csa.sink_switch] # MHL, MHR: switches of the large sinks, gate CLKB
model = "nmos"
w = 1.0
l = 0.13
ng = 1

[leesa_csa.input]       # MIL, MIR: input pair, sources on DL and DLB, drains C and D, gates cross-coupled
model = "nmos"
w = 2.0
l = 0.3
ng = 2

[leesa_csa.small]       # MLL, MLR: small loads of C and D from VBP, always on
model = "pmos"
w = 1.0
l = 0.5
ng = 1

[leesa_csa.large]       # MJL, MJR: large loads of C and D from VBP, on while sensing
model = "pmos"
w = 1.0
l = 0.5
ng = 1

[leesa_csa.load_switch] # MTL, MTR: switches of the large loads, gate CLOCK
model = "pmos"
w = 1.0
l = 0.13
ng = 1

[leesa_csa.cross]       # MXL, MXR: PMOS cross pair on C and D, through the load switches
model = "pmos"
w = 1.0
l = 0.13
ng = 1

[leesa_csa.eq]          # MEQ, MER: C-D equalizers, gates CLKB and EQ
model = "pmos"
w = 4.0
l = 0.13
ng = 1

[leesa_scdc.series]     # the detector's series devices that read C and D; the level check needs them
model = "nmos"
w = 1.0
l = 0.13
ng = 1
