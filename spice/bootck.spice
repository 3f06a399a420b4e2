* ==============================================================================
* bootck.spice -- non-overlapping VDDA phases of the bootstrapped switches
* ==============================================================================

* PH1I moves into VDDA, and a cross-coupled NOR pair keeps CK and CKB from
* ever being high together, which the switches' clock doubler needs. The last
* inverters are small, so their Miller step on CK and CKB stays within the
* switches' stress limit.
.subckt bootck VDDD VDDA VSSA PH1I CK CKB
xls     PH1I VDDD VSSA VDDA VDDA ph sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4
xinv    ph   VSSA VSSA VDDA VDDA phb sky130_fd_sc_hd__clkinv_1
xnorb   ph   CK   VSSA VSSA VDDA VDDA ckbn sky130_fd_sc_hd__nor2_1
xnork   phb  CKB  VSSA VSSA VDDA VDDA ckn  sky130_fd_sc_hd__nor2_1
xbufb1  ckbn VSSA VSSA VDDA VDDA ckbm sky130_fd_sc_hd__clkinv_1
xbufb2  ckbm VSSA VSSA VDDA VDDA CKB  sky130_fd_sc_hd__clkinv_1
xbufk1  ckn  VSSA VSSA VDDA VDDA ckm  sky130_fd_sc_hd__clkinv_1
xbufk2  ckm  VSSA VSSA VDDA VDDA CK   sky130_fd_sc_hd__clkinv_1
.ends bootck
