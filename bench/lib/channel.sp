* BOAS channel: boas_core with its sequencer, the sequencer cosimulated through Verilator
.subckt boas_channel VDD VSS COLP COLN VREF IBIAS CLK RST_N RANGE TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0
+ TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0 DOUT VALID LOAD

XCORE VDD VSS COLP COLN VREF IBIAS RANGE_Q TRIM_Q4 TRIM_Q3 TRIM_Q2 TRIM_Q1 TRIM_Q0 RST LATCH CMP boas_core

* sequencer
* Each d_cosim instance in a deck needs its own irreversible number: two equal ones crash ngspice 45.
ASEQ [CLK RST_N RANGE TRIM_LO4 TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_HI4 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0 CMP_D]
+ [RST_D LATCH_D RANGE_D TRIM_D4 TRIM_D3 TRIM_D2 TRIM_D1 TRIM_D0 DOUT VALID LOAD] BOAS_SEQ
.model BOAS_SEQ d_cosim(simulation="$ROOT/build/cosim/boas_seq.so" delay=0.5n irreversible=1)

* drivers to the core: 0.2 ns edges scaled to the core supply, 1 kOhm output
ADRV [RST_D LATCH_D RANGE_D TRIM_D4 TRIM_D3 TRIM_D2 TRIM_D1 TRIM_D0]
+ [RST_U LATCH_U RANGE_U TRIM_U4 TRIM_U3 TRIM_U2 TRIM_U1 TRIM_U0] BOAS_DRIVE
.model BOAS_DRIVE dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=0.2n t_fall=0.2n)
* RST is high for the first 15 ns. The real sequencer holds RST high in reset, but the cosimulated
* one shows all-zero outputs until its first CLK edge (see its wrapper), and an operating point with
* RST low leaves X and Y floating with the catches' sense gates.
BRST RST_S VSS V=V(VDD,VSS)*(time < 15n ? 1 : V(RST_U))
BLATCH LATCH_S VSS V=V(VDD,VSS)*V(LATCH_U)
BRANGE RANGE_S VSS V=V(VDD,VSS)*V(RANGE_U)
BTRIM4 TRIM_S4 VSS V=V(VDD,VSS)*V(TRIM_U4)
BTRIM3 TRIM_S3 VSS V=V(VDD,VSS)*V(TRIM_U3)
BTRIM2 TRIM_S2 VSS V=V(VDD,VSS)*V(TRIM_U2)
BTRIM1 TRIM_S1 VSS V=V(VDD,VSS)*V(TRIM_U1)
BTRIM0 TRIM_S0 VSS V=V(VDD,VSS)*V(TRIM_U0)
RRST RST_S RST 1k
RLATCH LATCH_S LATCH 1k
RRANGE RANGE_S RANGE_Q 1k
RTRIM4 TRIM_S4 TRIM_Q4 1k
RTRIM3 TRIM_S3 TRIM_Q3 1k
RTRIM2 TRIM_S2 TRIM_Q2 1k
RTRIM1 TRIM_S1 TRIM_Q1 1k
RTRIM0 TRIM_S0 TRIM_Q0 1k

* comparator output into a standard-cell input
CCMP CMP VSS 5f
ACMP [%vd(CMP VSS)] [CMP_D] BOAS_SENSE
.model BOAS_SENSE adc_bridge(in_low=0.7 in_high=1.0 rise_delay=0.1n fall_delay=0.1n)
.ends boas_channel
