* jescap: top level of the dual-output switched-capacitor converter (4-to-3 stacking).
* VIN 3.3 V makes V20 = 2.0 V with the up cell (between VIN and V13) and V13 = 1.3 V with the
* down cell (between VIN and VSS). Each cell: 2 phases a quarter period apart x 4 unit slices.
* The controller (rtl/jescap_ctrl.sv) runs in d_cosim (Icarus); every output reaches the analog
* blocks through a connect element: a dac_bridge and the output resistance of the kit buffer
* that would drive it.
* Included by the benches; the leaf cells come from cells/ (signoff supplies them).
*
* Node names: ..20 belongs to the up cell / 2.0 V rail, ..13 to the down cell / 1.3 V rail.
.subckt jescap VIN VDDL VSS VREF CLK EN V20 V13

* ---- input pins: kit buffers on VDDL, so CLK and EN load the bench like one gate each
XBCLK CLKI CLK VDDL VSS sg13g2_buf_2
XBEN ENI EN VDDL VSS sg13g2_buf_1
* on-chip decoupling. VIN: one more output-capacitor cell (about 450 pF, hv MOS, rated for
* VIN), so the supply's bond wire (about 1 nH) and the chip form a tank of low Q instead of
* ringing at 800 MHz with Q 5 on the switching edges. VDDL: 100 pF of MIM, twelve 75 um
* squares (8.4 pF each): the first cut's lv MOS capacitor (w 4150 / l 2 um) leaked 3.8 uA of
* gate current at tt and 27.5 uA at fast_hot (benches/cells/dco_tb.sp before RUN), more than
* a DCO draws at code 31; MIM leaks nothing and is linear. Z0 with the wire: 3 ohm.
* VREF: 10 pF MIM (with the bench's 1 kohm the reference is filtered at 16 MHz).
XCDVIN VIN VSS cout
XCDL1 VDDL VSS cap_cmim w=75u l=75u
XCDL2 VDDL VSS cap_cmim w=75u l=75u
XCDL3 VDDL VSS cap_cmim w=75u l=75u
XCDL4 VDDL VSS cap_cmim w=75u l=75u
XCDL5 VDDL VSS cap_cmim w=75u l=75u
XCDL6 VDDL VSS cap_cmim w=75u l=75u
XCDL7 VDDL VSS cap_cmim w=75u l=75u
XCDL8 VDDL VSS cap_cmim w=75u l=75u
XCDL9 VDDL VSS cap_cmim w=75u l=75u
XCDL10 VDDL VSS cap_cmim w=75u l=75u
XCDL11 VDDL VSS cap_cmim w=75u l=75u
XCDL12 VDDL VSS cap_cmim w=75u l=75u
XCDREF VREF VSS cap_cmim w=60u l=111u

* ---- controller: one input vector in[3:0] = {CMP13 CMP20 EN CLK}, one output vector out[89:0]
AADC [CLKI ENI CMP20 CMP13] [d_clk d_en d_cmp20 d_cmp13] ctl_adc
.model ctl_adc adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p

* d_cosim node lists run MSB first (rtl/jescap_cosim.sv): in[3:0], then out[89:0]
ACTL [d_cmp13 d_cmp20 d_en d_clk]
+ [
+ d_s3on13 d_cmpck13 d_cmpck20 d_cks13 d_cks20 d_c13_30 d_c13_29 d_c13_28 d_c13_27 d_c13_26 d_c13_25
+ d_c13_24 d_c13_23 d_c13_22 d_c13_21 d_c13_20 d_c13_19 d_c13_18 d_c13_17 d_c13_16 d_c13_15
+ d_c13_14 d_c13_13 d_c13_12 d_c13_11 d_c13_10 d_c13_9 d_c13_8 d_c13_7 d_c13_6 d_c13_5
+ d_c13_4 d_c13_3 d_c13_2 d_c13_1 d_c13_0 d_s13_3 d_s13_2 d_s13_1 d_s13_0 d_run13
+ d_c20_30 d_c20_29 d_c20_28 d_c20_27 d_c20_26 d_c20_25 d_c20_24 d_c20_23 d_c20_22 d_c20_21
+ d_c20_20 d_c20_19 d_c20_18 d_c20_17 d_c20_16 d_c20_15 d_c20_14 d_c20_13 d_c20_12 d_c20_11
+ d_c20_10 d_c20_9 d_c20_8 d_c20_7 d_c20_6 d_c20_5 d_c20_4 d_c20_3 d_c20_2 d_c20_1
+ d_c20_0 d_s20_3
+ d_s20_2 d_s20_1 d_s20_0 d_run20 d_t13_5 d_t13_4 d_t13_3 d_t13_2 d_t13_1 d_t13_0
+ d_t20_5 d_t20_4 d_t20_3 d_t20_2 d_t20_1 d_t20_0 d_caln ]
+ jescap_ctrl
.model jescap_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jescap_cosim.vvp"]
* Connect elements at the logic boundary: each controller output reaches its analog input as
* the kit buffer that would drive it (sg13g2_buf_1 on VDDL) does: a dac_bridge with the
* buffer's intrinsic edge, then the buffer's output resistance (an estimate, measured at each
* corner by benches/cells/connect_tb.sp: rise/fall 4.0/3.2 kohm, 63/70 ps at tt; 5.2/4.3 kohm,
* 81/89 ps at slow_cold; 3.0/2.6 kohm, 52/54 ps at fast_hot; the mean of rise and fall here,
* the corner told by its logic supply). The analog input's own capacitance is the load.
.param rcon={vlogic < 1.17 ? 4.8k : (vlogic > 1.23 ? 2.8k : 3.6k)}
.param tcon={vlogic < 1.17 ? 170p : (vlogic > 1.23 ? 106p : 133p)}
ADAC [
+ d_caln d_t20_0 d_t20_1 d_t20_2 d_t20_3 d_t20_4 d_t20_5 d_t13_0 d_t13_1 d_t13_2
+ d_t13_3 d_t13_4 d_t13_5 d_run20 d_s20_0 d_s20_1 d_s20_2 d_s20_3 d_c20_0 d_c20_1
+ d_c20_2 d_c20_3 d_c20_4 d_c20_5 d_c20_6 d_c20_7 d_c20_8 d_c20_9 d_c20_10 d_c20_11
+ d_c20_12 d_c20_13 d_c20_14 d_c20_15 d_c20_16 d_c20_17 d_c20_18 d_c20_19 d_c20_20 d_c20_21
+ d_c20_22 d_c20_23 d_c20_24 d_c20_25 d_c20_26 d_c20_27 d_c20_28 d_c20_29 d_c20_30 d_run13
+ d_s13_0 d_s13_1 d_s13_2 d_s13_3 d_c13_0 d_c13_1 d_c13_2 d_c13_3 d_c13_4 d_c13_5
+ d_c13_6 d_c13_7 d_c13_8 d_c13_9 d_c13_10 d_c13_11 d_c13_12 d_c13_13 d_c13_14 d_c13_15
+ d_c13_16 d_c13_17 d_c13_18 d_c13_19 d_c13_20 d_c13_21 d_c13_22 d_c13_23 d_c13_24 d_c13_25
+ d_c13_26 d_c13_27 d_c13_28 d_c13_29 d_c13_30 d_cks20 d_cks13 d_cmpck20 d_cmpck13 d_s3on13 ]
+ [
+ a_caln a_t20_0 a_t20_1 a_t20_2 a_t20_3 a_t20_4 a_t20_5 a_t13_0 a_t13_1 a_t13_2
+ a_t13_3 a_t13_4 a_t13_5 a_run20 a_s20_0 a_s20_1 a_s20_2 a_s20_3 a_c20_0 a_c20_1
+ a_c20_2 a_c20_3 a_c20_4 a_c20_5 a_c20_6 a_c20_7 a_c20_8 a_c20_9 a_c20_10 a_c20_11
+ a_c20_12 a_c20_13 a_c20_14 a_c20_15 a_c20_16 a_c20_17 a_c20_18 a_c20_19 a_c20_20 a_c20_21
+ a_c20_22 a_c20_23 a_c20_24 a_c20_25 a_c20_26 a_c20_27 a_c20_28 a_c20_29 a_c20_30 a_run13
+ a_s13_0 a_s13_1 a_s13_2 a_s13_3 a_c13_0 a_c13_1 a_c13_2 a_c13_3 a_c13_4 a_c13_5
+ a_c13_6 a_c13_7 a_c13_8 a_c13_9 a_c13_10 a_c13_11 a_c13_12 a_c13_13 a_c13_14 a_c13_15
+ a_c13_16 a_c13_17 a_c13_18 a_c13_19 a_c13_20 a_c13_21 a_c13_22 a_c13_23 a_c13_24 a_c13_25
+ a_c13_26 a_c13_27 a_c13_28 a_c13_29 a_c13_30 a_cks20 a_cks13 a_cmpck20 a_cmpck13 a_s3on13 ]
+ ctl_dac
.model ctl_dac dac_bridge out_low=0 out_high={vlogic} t_rise={tcon} t_fall={tcon}
* CALN: CAL inverted at the wrapper (rtl/jescap_cosim.sv), so that its operating point is its reset state
RC_CALN a_caln CALN {rcon}
RC_T20_0 a_t20_0 T20_0 {rcon}
RC_T20_1 a_t20_1 T20_1 {rcon}
RC_T20_2 a_t20_2 T20_2 {rcon}
RC_T20_3 a_t20_3 T20_3 {rcon}
RC_T20_4 a_t20_4 T20_4 {rcon}
RC_T20_5 a_t20_5 T20_5 {rcon}
RC_T13_0 a_t13_0 T13_0 {rcon}
RC_T13_1 a_t13_1 T13_1 {rcon}
RC_T13_2 a_t13_2 T13_2 {rcon}
RC_T13_3 a_t13_3 T13_3 {rcon}
RC_T13_4 a_t13_4 T13_4 {rcon}
RC_T13_5 a_t13_5 T13_5 {rcon}
RC_RUN20 a_run20 RUN20 {rcon}
RC_S20_0 a_s20_0 S20_0 {rcon}
RC_S20_1 a_s20_1 S20_1 {rcon}
RC_S20_2 a_s20_2 S20_2 {rcon}
RC_S20_3 a_s20_3 S20_3 {rcon}
RC_C20_0 a_c20_0 C20_0 {rcon}
RC_C20_1 a_c20_1 C20_1 {rcon}
RC_C20_2 a_c20_2 C20_2 {rcon}
RC_C20_3 a_c20_3 C20_3 {rcon}
RC_C20_4 a_c20_4 C20_4 {rcon}
RC_C20_5 a_c20_5 C20_5 {rcon}
RC_C20_6 a_c20_6 C20_6 {rcon}
RC_C20_7 a_c20_7 C20_7 {rcon}
RC_C20_8 a_c20_8 C20_8 {rcon}
RC_C20_9 a_c20_9 C20_9 {rcon}
RC_C20_10 a_c20_10 C20_10 {rcon}
RC_C20_11 a_c20_11 C20_11 {rcon}
RC_C20_12 a_c20_12 C20_12 {rcon}
RC_C20_13 a_c20_13 C20_13 {rcon}
RC_C20_14 a_c20_14 C20_14 {rcon}
RC_C20_15 a_c20_15 C20_15 {rcon}
RC_C20_16 a_c20_16 C20_16 {rcon}
RC_C20_17 a_c20_17 C20_17 {rcon}
RC_C20_18 a_c20_18 C20_18 {rcon}
RC_C20_19 a_c20_19 C20_19 {rcon}
RC_C20_20 a_c20_20 C20_20 {rcon}
RC_C20_21 a_c20_21 C20_21 {rcon}
RC_C20_22 a_c20_22 C20_22 {rcon}
RC_C20_23 a_c20_23 C20_23 {rcon}
RC_C20_24 a_c20_24 C20_24 {rcon}
RC_C20_25 a_c20_25 C20_25 {rcon}
RC_C20_26 a_c20_26 C20_26 {rcon}
RC_C20_27 a_c20_27 C20_27 {rcon}
RC_C20_28 a_c20_28 C20_28 {rcon}
RC_C20_29 a_c20_29 C20_29 {rcon}
RC_C20_30 a_c20_30 C20_30 {rcon}
RC_RUN13 a_run13 RUN13 {rcon}
RC_S13_0 a_s13_0 S13_0 {rcon}
RC_S13_1 a_s13_1 S13_1 {rcon}
RC_S13_2 a_s13_2 S13_2 {rcon}
RC_S13_3 a_s13_3 S13_3 {rcon}
RC_C13_0 a_c13_0 C13_0 {rcon}
RC_C13_1 a_c13_1 C13_1 {rcon}
RC_C13_2 a_c13_2 C13_2 {rcon}
RC_C13_3 a_c13_3 C13_3 {rcon}
RC_C13_4 a_c13_4 C13_4 {rcon}
RC_C13_5 a_c13_5 C13_5 {rcon}
RC_C13_6 a_c13_6 C13_6 {rcon}
RC_C13_7 a_c13_7 C13_7 {rcon}
RC_C13_8 a_c13_8 C13_8 {rcon}
RC_C13_9 a_c13_9 C13_9 {rcon}
RC_C13_10 a_c13_10 C13_10 {rcon}
RC_C13_11 a_c13_11 C13_11 {rcon}
RC_C13_12 a_c13_12 C13_12 {rcon}
RC_C13_13 a_c13_13 C13_13 {rcon}
RC_C13_14 a_c13_14 C13_14 {rcon}
RC_C13_15 a_c13_15 C13_15 {rcon}
RC_C13_16 a_c13_16 C13_16 {rcon}
RC_C13_17 a_c13_17 C13_17 {rcon}
RC_C13_18 a_c13_18 C13_18 {rcon}
RC_C13_19 a_c13_19 C13_19 {rcon}
RC_C13_20 a_c13_20 C13_20 {rcon}
RC_C13_21 a_c13_21 C13_21 {rcon}
RC_C13_22 a_c13_22 C13_22 {rcon}
RC_C13_23 a_c13_23 C13_23 {rcon}
RC_C13_24 a_c13_24 C13_24 {rcon}
RC_C13_25 a_c13_25 C13_25 {rcon}
RC_C13_26 a_c13_26 C13_26 {rcon}
RC_C13_27 a_c13_27 C13_27 {rcon}
RC_C13_28 a_c13_28 C13_28 {rcon}
RC_C13_29 a_c13_29 C13_29 {rcon}
RC_C13_30 a_c13_30 C13_30 {rcon}
RC_CKS20 a_cks20 CKS20 {rcon}
RC_CKS13 a_cks13 CKS13 {rcon}
RC_CMPCK20 a_cmpck20 CMPCK20 {rcon}
RC_CMPCK13 a_cmpck13 CMPCK13 {rcon}
RC_S3ON13 a_s3on13 S3ON13 {rcon}

* ==== up cell: V20 ==========================================================
* sensing: divider (tap 0.8 V at target, replica of the tap's R and C on REFR), mux (INP: tap or
* replica; INN: replica through a matched closed gate), comparator
XDIV20 V20 TAP20 REFR20 VREF VSS div20
XMUX20 VDDL VSS CALN TAP20 REFR20 INP20 INN20 CKS20 CKM20 CMPCK20 CKC20 cal_mux
XCMP20 VDDL VSS CKC20 INP20 INN20 T20_0 T20_1 T20_2 T20_3 T20_4 T20_5 CMP20 comparator
* DCO: 31-line thermometer code (C20_i high when the code is above i), edge skip on a high reading (CMP20), quadrature clocks and mid tap
XDCO20 VDDL VSS RUN20
+ C20_0 C20_1 C20_2 C20_3 C20_4 C20_5 C20_6 C20_7 C20_8 C20_9 C20_10 C20_11 C20_12 C20_13 C20_14 C20_15
+ C20_16 C20_17 C20_18 C20_19 C20_20 C20_21 C20_22 C20_23 C20_24 C20_25 C20_26 C20_27 C20_28 C20_29 C20_30
+ CMP20 CKA20 CKB20 CKM20 dco
* EN AND RUN forces every switch open; level shifters into the VIN domain
XAND20 ENR20 ENI RUN20 VDDL VSS sg13g2_and2_1
XLSE20 VDDL VIN VSS ENR20 ENH20 ls_hv
XLSA20 VDDL VIN VSS CKA20 CKAH20 ls_hv
XLSB20 VDDL VIN VSS CKB20 CKBH20 ls_hv
XLSS20_0 VDDL VIN VSS S20_0 SLH20_0 ls_hv
XLSS20_1 VDDL VIN VSS S20_1 SLH20_1 ls_hv
XLSS20_2 VDDL VIN VSS S20_2 SLH20_2 ls_hv
XLSS20_3 VDDL VIN VSS S20_3 SLH20_3 ls_hv
XNOV20 VIN VSS CKAH20 CKBH20 ENH20 PA1_20 PA1B_20 PB1_20 PB1B_20 PA2_20 PA2B_20 PB2_20 PB2B_20 nonoverlap
* estimated wire loads of the phase nets, each running past 4 slices: 40 fF
CWPA1_20 PA1_20 VSS 40f
CWPA1B_20 PA1B_20 VSS 40f
CWPB1_20 PB1_20 VSS 40f
CWPB1B_20 PB1B_20 VSS 40f
CWPA2_20 PA2_20 VSS 40f
CWPA2B_20 PA2B_20 VSS 40f
CWPB2_20 PB2_20 VSS 40f
CWPB2B_20 PB2B_20 VSS 40f
* 2 phases x 4 unit slices with their flying capacitors (slice i enabled by SLICE20[i])
XSW20_10 VIN V20 V13 VSS CT20_10 CB20_10 PA1_20 PA1B_20 PB1_20 PB1B_20 SLH20_0 sw_up
XCF20_10 CT20_10 CB20_10 VSS cfly_up
XSW20_11 VIN V20 V13 VSS CT20_11 CB20_11 PA1_20 PA1B_20 PB1_20 PB1B_20 SLH20_1 sw_up
XCF20_11 CT20_11 CB20_11 VSS cfly_up
XSW20_12 VIN V20 V13 VSS CT20_12 CB20_12 PA1_20 PA1B_20 PB1_20 PB1B_20 SLH20_2 sw_up
XCF20_12 CT20_12 CB20_12 VSS cfly_up
XSW20_13 VIN V20 V13 VSS CT20_13 CB20_13 PA1_20 PA1B_20 PB1_20 PB1B_20 SLH20_3 sw_up
XCF20_13 CT20_13 CB20_13 VSS cfly_up
XSW20_20 VIN V20 V13 VSS CT20_20 CB20_20 PA2_20 PA2B_20 PB2_20 PB2B_20 SLH20_0 sw_up
XCF20_20 CT20_20 CB20_20 VSS cfly_up
XSW20_21 VIN V20 V13 VSS CT20_21 CB20_21 PA2_20 PA2B_20 PB2_20 PB2B_20 SLH20_1 sw_up
XCF20_21 CT20_21 CB20_21 VSS cfly_up
XSW20_22 VIN V20 V13 VSS CT20_22 CB20_22 PA2_20 PA2B_20 PB2_20 PB2B_20 SLH20_2 sw_up
XCF20_22 CT20_22 CB20_22 VSS cfly_up
XSW20_23 VIN V20 V13 VSS CT20_23 CB20_23 PA2_20 PA2B_20 PB2_20 PB2B_20 SLH20_3 sw_up
XCF20_23 CT20_23 CB20_23 VSS cfly_up
XCO20 V20 VSS cout

* ==== down cell: V13 ==========================================================
* sensing: divider (tap 0.8 V at target, replica of the tap's R and C on REFR), mux (INP: tap or
* replica; INN: replica through a matched closed gate), comparator
XDIV13 V13 TAP13 REFR13 VREF VSS div13
XMUX13 VDDL VSS CALN TAP13 REFR13 INP13 INN13 CKS13 CKM13 CMPCK13 CKC13 cal_mux
XCMP13 VDDL VSS CKC13 INP13 INN13 T13_0 T13_1 T13_2 T13_3 T13_4 T13_5 CMP13 comparator
* DCO: 31-line thermometer code (C13_i high when the code is above i), edge skip on a high reading (CMP13), quadrature clocks and mid tap
XDCO13 VDDL VSS RUN13
+ C13_0 C13_1 C13_2 C13_3 C13_4 C13_5 C13_6 C13_7 C13_8 C13_9 C13_10 C13_11 C13_12 C13_13 C13_14 C13_15
+ C13_16 C13_17 C13_18 C13_19 C13_20 C13_21 C13_22 C13_23 C13_24 C13_25 C13_26 C13_27 C13_28 C13_29 C13_30
+ CMP13 CKA13 CKB13 CKM13 dco
* EN AND RUN forces every switch open; level shifters into the VIN domain
XAND13 ENR13 ENI RUN13 VDDL VSS sg13g2_and2_1
XLSE13 VDDL VIN VSS ENR13 ENH13 ls_hv
XLSA13 VDDL VIN VSS CKA13 CKAH13 ls_hv
XLSB13 VDDL VIN VSS CKB13 CKBH13 ls_hv
XLSS13_0 VDDL VIN VSS S13_0 SLH13_0 ls_hv
XLSS13_1 VDDL VIN VSS S13_1 SLH13_1 ls_hv
XLSS13_2 VDDL VIN VSS S13_2 SLH13_2 ls_hv
XLSS13_3 VDDL VIN VSS S13_3 SLH13_3 ls_hv
* S3's full width in the down cell once V13 has risen: at the controller's S3ON13 (a flop set
* when the down cell first reads high, or low at 4 slices and code 31) or once V13 stands above
* about 1.15 V (lvl13), which a start from rest passes only after its first down-cell cycles
* and a bench or re-enable that begins with V13 charged passes at once. S3OFFH13, at VIN
* level, high until then, keeps each slice's S3 to its weak part (sw_down).
XLVL13 V13 VDDL VSS LVL13 lvl13
XNORS3 S3OFF13 S3ON13 LVL13 VDDL VSS sg13g2_nor2_1
XLSS3 VDDL VIN VSS S3OFF13 S3OFFH13 ls_hv
* estimated wire load of S3OFFH13, running past 8 slices: 60 fF
CWS3 S3OFFH13 VSS 60f
XNOV13 VIN VSS CKAH13 CKBH13 ENH13 PA1_13 PA1B_13 PB1_13 PB1B_13 PA2_13 PA2B_13 PB2_13 PB2B_13 nonoverlap
* estimated wire loads of the phase nets, each running past 4 slices: 40 fF
CWPA1_13 PA1_13 VSS 40f
CWPA1B_13 PA1B_13 VSS 40f
CWPB1_13 PB1_13 VSS 40f
CWPB1B_13 PB1B_13 VSS 40f
CWPA2_13 PA2_13 VSS 40f
CWPA2B_13 PA2B_13 VSS 40f
CWPB2_13 PB2_13 VSS 40f
CWPB2B_13 PB2B_13 VSS 40f
* 2 phases x 4 unit slices with their flying capacitors (slice i enabled by SLICE13[i])
XSW13_10 VIN V13 VSS CT13_10 CB13_10 PA1_13 PA1B_13 PB1_13 PB1B_13 SLH13_0 S3OFFH13 sw_down
XCF13_10 CT13_10 CB13_10 VSS cfly_down
XSW13_11 VIN V13 VSS CT13_11 CB13_11 PA1_13 PA1B_13 PB1_13 PB1B_13 SLH13_1 S3OFFH13 sw_down
XCF13_11 CT13_11 CB13_11 VSS cfly_down
XSW13_12 VIN V13 VSS CT13_12 CB13_12 PA1_13 PA1B_13 PB1_13 PB1B_13 SLH13_2 S3OFFH13 sw_down
XCF13_12 CT13_12 CB13_12 VSS cfly_down
XSW13_13 VIN V13 VSS CT13_13 CB13_13 PA1_13 PA1B_13 PB1_13 PB1B_13 SLH13_3 S3OFFH13 sw_down
XCF13_13 CT13_13 CB13_13 VSS cfly_down
XSW13_20 VIN V13 VSS CT13_20 CB13_20 PA2_13 PA2B_13 PB2_13 PB2B_13 SLH13_0 S3OFFH13 sw_down
XCF13_20 CT13_20 CB13_20 VSS cfly_down
XSW13_21 VIN V13 VSS CT13_21 CB13_21 PA2_13 PA2B_13 PB2_13 PB2B_13 SLH13_1 S3OFFH13 sw_down
XCF13_21 CT13_21 CB13_21 VSS cfly_down
XSW13_22 VIN V13 VSS CT13_22 CB13_22 PA2_13 PA2B_13 PB2_13 PB2B_13 SLH13_2 S3OFFH13 sw_down
XCF13_22 CT13_22 CB13_22 VSS cfly_down
XSW13_23 VIN V13 VSS CT13_23 CB13_23 PA2_13 PA2B_13 PB2_13 PB2B_13 SLH13_3 S3OFFH13 sw_down
XCF13_23 CT13_23 CB13_23 VSS cfly_down
* two output-capacitor cells on V13 (about 900 pF): with one, a packet of 12 pF slices at
* k = 3 to 4 moved the rail 25 to 30 mV an edge and the ripple read 106 to 144 mV against the
* 60 mV row (regulation, tt); area is not a row, and a cout cell is one device to simulate.
XCO13 V13 VSS cout
XCO13B V13 VSS cout

.ends jescap
