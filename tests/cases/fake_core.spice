* Ideal comparator in place of boas_core, for the cosimulation test of the sequencer and stimulus only
* Input offset 10.25 nA (low range) or 150 nA (high range) toward COLP, trim LSB 5 nA or 50 nA.
.subckt boas_core VDD VSS COLP COLN VREF IBIAS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST LATCH CMP

* columns held at VREF, currents read through 0 V sources
VSP COLP VREF 0
VSN COLN VREF 0
RBIAS IBIAS VSS 100k
RRST RST VSS 1meg

* decision level, 1 V per nA: I_P - I_N + offset, less the trim current (TRIM4 steers it to COLN)
BDIFF DIFF VSS V=1e9*(I(VSP) - I(VSN)
+ + (V(RANGE,VSS) > 0.5*V(VDD,VSS) ? 150n : 10.25n)
+ - ((V(TRIM4,VSS) > 0.5*V(VDD,VSS)) ? 1 : -1) * (V(RANGE,VSS) > 0.5*V(VDD,VSS) ? 50n : 5n)
+ * ((V(TRIM3,VSS) > 0.5*V(VDD,VSS) ? 8 : 0) + (V(TRIM2,VSS) > 0.5*V(VDD,VSS) ? 4 : 0)
+ + (V(TRIM1,VSS) > 0.5*V(VDD,VSS) ? 2 : 0) + (V(TRIM0,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)))
RDIFF DIFF VSS 1meg

* decided at the rising edge of LATCH, held until the next one
ASIGN [%vd(DIFF VSS)] [DIFF_D] FAKE_SIGN
.model FAKE_SIGN adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
ALATCH [%vd(LATCH VSS)] [LATCH_D] FAKE_CLOCK
.model FAKE_CLOCK adc_bridge(in_low=0.8 in_high=1.0 rise_delay=0.1n fall_delay=0.1n)
ADECIDE DIFF_D LATCH_D NULL NULL CMP_D NULL FAKE_FLOP
.model FAKE_FLOP d_dff(clk_delay=0.3n set_delay=0.3n reset_delay=0.3n ic=0 rise_delay=0.1n fall_delay=0.1n)
AOUT [CMP_D] [CMP_U] FAKE_OUT
.model FAKE_OUT dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=0.2n t_fall=0.2n)
BCMP CMP_S VSS V=V(VDD,VSS)*V(CMP_U)
RCMP CMP_S CMP 1k
.ends boas_core
