# Test case: a device group that leesa_colsel does not hold, [leesa_colsel.m9]; must fail.

[bias]
i_load_ua = 8.0     # each bitline load, while the column is selected
i_sink_ua = 12.0    # each data-line sink
v_dl_v = 0.25       # data-line level that VBP holds
i_cell_ua = 5.0     # cell current of the checks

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

[leesa_colsel.m9]       # a group that no cell holds
model = "pmos"
w = 2.0
l = 0.5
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

[leesa_bias.mirror]         # MP1, MP2: the reference's mirror
model = "pmos"
w = 2.0
l = 2.0
ng = 1

[leesa_bias.core]           # MN1: diode of the weak-inversion pair
model = "nmos"
w = 2.0
l = 2.0
ng = 1

[leesa_bias.core_wide]      # MN2: eight fingers of MN1's size
model = "nmos"
w = 16.0
l = 2.0
ng = 8

[leesa_bias.resistor]       # MR1, MR2: triode resistor in series, gates at VDD
model = "nmos"
w = 0.3
l = 10.0
ng = 1

[leesa_bias.start_pull]     # MSU1, MSU2: weak pull-up of the start-up node S
model = "pmos"
w = 0.15
l = 10.0
ng = 1

[leesa_bias.start_sense]    # MSS: holds S low while the reference runs
model = "nmos"
w = 8.0
l = 2.0
ng = 2

[leesa_bias.start_kick]     # MSK: pulls PG down while S is high
model = "nmos"
w = 0.3
l = 2.0
ng = 1

[leesa_bias.copy_bn]        # MPN: 2 U into the VBN diode
model = "pmos"
w = 4.0
l = 2.0
ng = 2

[leesa_bias.diode_bn]       # MBN: an eighth of the data-line sink
model = "nmos"
w = 0.5
l = 1.0
ng = 1

[leesa_bias.copy_bl]        # MNL: 1.25 U out of the VBL diode
model = "nmos"
w = 0.31
l = 1.0
ng = 1

[leesa_bias.diode_bl]       # MBL: an eighth of the bitline load
model = "pmos"
w = 1.0
l = 1.0
ng = 1

[leesa_bias.copy_dl]        # MPV: 1 U into the data-line level
model = "pmos"
w = 2.0
l = 2.0
ng = 1

[leesa_bias.level_top]      # MVT: upper device of the self-cascode
model = "nmos"
w = 2.0
l = 1.0
ng = 1

[leesa_bias.level_bottom]   # MVB: lower device; VDL is its drain
model = "nmos"
w = 0.15
l = 4.0
ng = 1

[leesa_bias.tail]           # MPT: tail of the common-level sense, 2 U
model = "pmos"
w = 4.0
l = 2.0
ng = 2

[leesa_bias.sense]          # MCA1, MCA2: gates on DL and DLB
model = "pmos"
w = 1.0
l = 1.0
ng = 1

[leesa_bias.sense_ref]      # MCB1, MCB2: gates on VDL, three fingers of MCA's size
model = "pmos"
w = 3.0
l = 1.0
ng = 3

[leesa_bias.cm_diode]       # MNA: diode of the sensed side
model = "nmos"
w = 0.5
l = 2.0
ng = 1

[leesa_bias.cm_ref_diode]   # MNB: diode of the reference side
model = "nmos"
w = 3.0
l = 2.0
ng = 6

[leesa_bias.cm_out]         # MNO: three times MNA, out of the VBP diode
model = "nmos"
w = 1.5
l = 2.0
ng = 3

[leesa_bias.diode_bp]       # MBP: a quarter of the small load of C and D
model = "pmos"
w = 0.25
l = 0.5
ng = 1

[leesa_bias.follower]       # MFO: pulls VREF up toward VDL
model = "nmos"
w = 2.0
l = 1.0
ng = 1

[leesa_bias.follower_sink]  # MFS: 2 U out of VREF
model = "nmos"
w = 0.5
l = 1.0
ng = 1

[leesa_rslatch.latch_p]   # MP1, MP2: cross-coupled pair holding Q and QB
model = "pmos"
w = 0.3
l = 0.13
ng = 1

[leesa_rslatch.latch_n]
model = "nmos"
w = 0.3
l = 0.13
ng = 1

[leesa_rslatch.enable]    # MEA, MEB: enable devices, gate EN
model = "nmos"
w = 1.0
l = 0.13
ng = 1

[leesa_rslatch.input]     # MIA, MIB: input devices, gates C and D
model = "nmos"
w = 1.0
l = 0.13
ng = 1

[leesa_rslatch.out_p]     # MOP, MON: output inverter, DOUT from Q
model = "pmos"
w = 1.0
l = 0.13
ng = 1

[leesa_rslatch.out_n]
model = "nmos"
w = 0.5
l = 0.13
ng = 1

[leesa_scdc.series]       # MDA to MDD: the detector's two stacks, gates C and D; the level check reads it too
model = "nmos"
w = 0.5
l = 0.3
ng = 1

[leesa_scdc.pull_switch]  # MPC, MPE: the pull-up's switches, gates CLOCK and Y
model = "pmos"
w = 1.0
l = 0.13
ng = 1

[leesa_scdc.pull]         # MPI: pull-up of N from VBL, short and in two fingers for a small drain on N
model = "pmos"
w = 4.0
l = 0.25
ng = 2

[leesa_scdc.feedback]     # MPF: pull-up of N once SCDS falls
model = "pmos"
w = 0.3
l = 0.13
ng = 1

[leesa_scdc.sense_p]      # MSP, MSN: SCDS from N, weak PMOS for a low trip
model = "pmos"
w = 0.15
l = 0.13
ng = 1

[leesa_scdc.sense_n]
model = "nmos"
w = 1.0
l = 0.13
ng = 1

[leesa_scdc.en_p]         # MEP1, MEP2, MEN1, MEN2: EN = nor(SCDS, Y)
model = "pmos"
w = 2.0
l = 0.13
ng = 1

[leesa_scdc.en_n]
model = "nmos"
w = 0.5
l = 0.13
ng = 1

[leesa_scdc.logic_p]      # inverter PMOS of the timing cell
model = "pmos"
w = 0.6
l = 0.13
ng = 1

[leesa_scdc.logic_n]      # NMOS of the timing cell's gates
model = "nmos"
w = 0.3
l = 0.13
ng = 1

[leesa_scdc.nand_n]       # series NMOS of the set NAND
model = "nmos"
w = 0.6
l = 0.13
ng = 1

[leesa_scdc.nor_p]        # series PMOS of the NOR gates
model = "pmos"
w = 1.0
l = 0.13
ng = 1

[leesa_scdc.delay_p]      # the reset pulse's three delay inverters
model = "pmos"
w = 0.3
l = 0.5
ng = 1

[leesa_scdc.delay_n]
model = "nmos"
w = 0.15
l = 0.5
ng = 1

[leesa_scdc.driver_p]     # MOP, MON: EQ driver from Y, for four conveyor equalizers and the C-D equalizer
model = "pmos"
w = 4.0
l = 0.13
ng = 2

[leesa_scdc.driver_n]
model = "nmos"
w = 2.0
l = 0.13
ng = 2
