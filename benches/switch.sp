switch: on-resistance and settling of each switch kind

* ------------------------------------------------------------------------
* switch.sp   On-resistance and settling of the switches
* ------------------------------------------------------------------------

* supply and gate drive
VDD    vdd  0  PWL(0 0 1u {vdd})
RON    vdd  on  100

* tg10, 1.8 pF
VR_tg10_3  ar_tg10_3  0          0.3
VS_tg10_3  ss_tg10_3  0          PWL(0 0.45 1.5u 0.45 1.5004u 0.3)
RS_tg10_3  ss_tg10_3  as_tg10_3  1
XNr_tg10_3  ar_tg10_3  on  br_tg10_3  0    sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XPr_tg10_3  ar_tg10_3  0   br_tg10_3  vdd  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XNs_tg10_3  as_tg10_3  on  bs_tg10_3  0    sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XPs_tg10_3  as_tg10_3  0   bs_tg10_3  vdd  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
IR_tg10_3  br_tg10_3  0  10u
CR_tg10_3  br_tg10_3  0  1.8p
CS_tg10_3  bs_tg10_3  0  1.8p

VR_tg10_6  ar_tg10_6  0          0.6
VS_tg10_6  ss_tg10_6  0          PWL(0 0.45 1.5u 0.45 1.5004u 0.6)
RS_tg10_6  ss_tg10_6  as_tg10_6  1
XNr_tg10_6  ar_tg10_6  on  br_tg10_6  0    sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XPr_tg10_6  ar_tg10_6  0   br_tg10_6  vdd  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XNs_tg10_6  as_tg10_6  on  bs_tg10_6  0    sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XPs_tg10_6  as_tg10_6  0   bs_tg10_6  vdd  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
IR_tg10_6  br_tg10_6  0  10u
CR_tg10_6  br_tg10_6  0  1.8p
CS_tg10_6  bs_tg10_6  0  1.8p

VR_tg10_9  ar_tg10_9  0          0.9
VS_tg10_9  ss_tg10_9  0          PWL(0 0.75 1.5u 0.75 1.5004u 0.9)
RS_tg10_9  ss_tg10_9  as_tg10_9  1
XNr_tg10_9  ar_tg10_9  on  br_tg10_9  0    sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XPr_tg10_9  ar_tg10_9  0   br_tg10_9  vdd  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XNs_tg10_9  as_tg10_9  on  bs_tg10_9  0    sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XPs_tg10_9  as_tg10_9  0   bs_tg10_9  vdd  sg13_lv_pmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
IR_tg10_9  br_tg10_9  0  10u
CR_tg10_9  br_tg10_9  0  1.8p
CS_tg10_9  bs_tg10_9  0  1.8p

* tg50, 12 pF
VR_tg50_3  ar_tg50_3  0          0.3
VS_tg50_3  ss_tg50_3  0          PWL(0 0.45 1.5u 0.45 1.5004u 0.3)
RS_tg50_3  ss_tg50_3  as_tg50_3  1
XNr_tg50_3  ar_tg50_3  on  br_tg50_3  0    sg13_lv_nmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XPr_tg50_3  ar_tg50_3  0   br_tg50_3  vdd  sg13_lv_pmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XNs_tg50_3  as_tg50_3  on  bs_tg50_3  0    sg13_lv_nmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XPs_tg50_3  as_tg50_3  0   bs_tg50_3  vdd  sg13_lv_pmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
IR_tg50_3  br_tg50_3  0  10u
CR_tg50_3  br_tg50_3  0  12p
CS_tg50_3  bs_tg50_3  0  12p

VR_tg50_6  ar_tg50_6  0          0.6
VS_tg50_6  ss_tg50_6  0          PWL(0 0.45 1.5u 0.45 1.5004u 0.6)
RS_tg50_6  ss_tg50_6  as_tg50_6  1
XNr_tg50_6  ar_tg50_6  on  br_tg50_6  0    sg13_lv_nmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XPr_tg50_6  ar_tg50_6  0   br_tg50_6  vdd  sg13_lv_pmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XNs_tg50_6  as_tg50_6  on  bs_tg50_6  0    sg13_lv_nmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XPs_tg50_6  as_tg50_6  0   bs_tg50_6  vdd  sg13_lv_pmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
IR_tg50_6  br_tg50_6  0  10u
CR_tg50_6  br_tg50_6  0  12p
CS_tg50_6  bs_tg50_6  0  12p

VR_tg50_9  ar_tg50_9  0          0.9
VS_tg50_9  ss_tg50_9  0          PWL(0 0.75 1.5u 0.75 1.5004u 0.9)
RS_tg50_9  ss_tg50_9  as_tg50_9  1
XNr_tg50_9  ar_tg50_9  on  br_tg50_9  0    sg13_lv_nmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XPr_tg50_9  ar_tg50_9  0   br_tg50_9  vdd  sg13_lv_pmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XNs_tg50_9  as_tg50_9  on  bs_tg50_9  0    sg13_lv_nmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
XPs_tg50_9  as_tg50_9  0   bs_tg50_9  vdd  sg13_lv_pmos  w=50u  l=0.13u  ng=10  ad=8.5p  as=10.2p  pd=53.4u  ps=64.08u
IR_tg50_9  br_tg50_9  0  10u
CR_tg50_9  br_tg50_9  0  12p
CS_tg50_9  bs_tg50_9  0  12p

* tg5, 1.2 pF
VR_tg5_3  ar_tg5_3  0         0.3
VS_tg5_3  ss_tg5_3  0         PWL(0 0.45 1.5u 0.45 1.5004u 0.3)
RS_tg5_3  ss_tg5_3  as_tg5_3  1
XNr_tg5_3  ar_tg5_3  on  br_tg5_3  0    sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XPr_tg5_3  ar_tg5_3  0   br_tg5_3  vdd  sg13_lv_pmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XNs_tg5_3  as_tg5_3  on  bs_tg5_3  0    sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XPs_tg5_3  as_tg5_3  0   bs_tg5_3  vdd  sg13_lv_pmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
IR_tg5_3  br_tg5_3  0  10u
CR_tg5_3  br_tg5_3  0  1.2p
CS_tg5_3  bs_tg5_3  0  1.2p

VR_tg5_6  ar_tg5_6  0         0.6
VS_tg5_6  ss_tg5_6  0         PWL(0 0.45 1.5u 0.45 1.5004u 0.6)
RS_tg5_6  ss_tg5_6  as_tg5_6  1
XNr_tg5_6  ar_tg5_6  on  br_tg5_6  0    sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XPr_tg5_6  ar_tg5_6  0   br_tg5_6  vdd  sg13_lv_pmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XNs_tg5_6  as_tg5_6  on  bs_tg5_6  0    sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XPs_tg5_6  as_tg5_6  0   bs_tg5_6  vdd  sg13_lv_pmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
IR_tg5_6  br_tg5_6  0  10u
CR_tg5_6  br_tg5_6  0  1.2p
CS_tg5_6  bs_tg5_6  0  1.2p

VR_tg5_9  ar_tg5_9  0         0.9
VS_tg5_9  ss_tg5_9  0         PWL(0 0.75 1.5u 0.75 1.5004u 0.9)
RS_tg5_9  ss_tg5_9  as_tg5_9  1
XNr_tg5_9  ar_tg5_9  on  br_tg5_9  0    sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XPr_tg5_9  ar_tg5_9  0   br_tg5_9  vdd  sg13_lv_pmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XNs_tg5_9  as_tg5_9  on  bs_tg5_9  0    sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XPs_tg5_9  as_tg5_9  0   bs_tg5_9  vdd  sg13_lv_pmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
IR_tg5_9  br_tg5_9  0  10u
CR_tg5_9  br_tg5_9  0  1.2p
CS_tg5_9  bs_tg5_9  0  1.2p

* bottom, 30 pF
VR_bottom_3  ar_bottom_3  0            0.3
VS_bottom_3  ss_bottom_3  0            PWL(0 0.45 1.5u 0.45 1.5004u 0.3)
RS_bottom_3  ss_bottom_3  as_bottom_3  1
XNr_bottom_3  ar_bottom_3  on  br_bottom_3  0  sg13_lv_nmos  w=40u  l=0.13u  ng=8  ad=6.8p  as=8.5p  pd=42.72u  ps=53.4u
XNs_bottom_3  as_bottom_3  on  bs_bottom_3  0  sg13_lv_nmos  w=40u  l=0.13u  ng=8  ad=6.8p  as=8.5p  pd=42.72u  ps=53.4u
IR_bottom_3  br_bottom_3  0  10u
CR_bottom_3  br_bottom_3  0  30p
CS_bottom_3  bs_bottom_3  0  30p

* bottom10, 1.5 pF
VR_bottom10_3  ar_bottom10_3  0              0.3
VS_bottom10_3  ss_bottom10_3  0              PWL(0 0.45 1.5u 0.45 1.5004u 0.3)
RS_bottom10_3  ss_bottom10_3  as_bottom10_3  1
XNr_bottom10_3  ar_bottom10_3  on  br_bottom10_3  0  sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
XNs_bottom10_3  as_bottom10_3  on  bs_bottom10_3  0  sg13_lv_nmos  w=10u  l=0.13u  ng=2  ad=1.7p  as=3.4p  pd=10.68u  ps=21.36u
IR_bottom10_3  br_bottom10_3  0  10u
CR_bottom10_3  br_bottom10_3  0  1.5p
CS_bottom10_3  bs_bottom10_3  0  1.5p

* dacp, 1.8 pF
VR_dacp_9  ar_dacp_9  0          0.9
VS_dacp_9  ss_dacp_9  0          PWL(0 0.75 1.5u 0.75 1.5004u 0.9)
RS_dacp_9  ss_dacp_9  as_dacp_9  1
XPr_dacp_9  ar_dacp_9  0  br_dacp_9  vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XPs_dacp_9  as_dacp_9  0  bs_dacp_9  vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
IR_dacp_9  br_dacp_9  0  10u
CR_dacp_9  br_dacp_9  0  1.8p
CS_dacp_9  bs_dacp_9  0  1.8p

* dacn, 1.8 pF
VR_dacn_3  ar_dacn_3  0          0.3
VS_dacn_3  ss_dacn_3  0          PWL(0 0.45 1.5u 0.45 1.5004u 0.3)
RS_dacn_3  ss_dacn_3  as_dacn_3  1
XNr_dacn_3  ar_dacn_3  on  br_dacn_3  0  sg13_lv_nmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XNs_dacn_3  as_dacn_3  on  bs_dacn_3  0  sg13_lv_nmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
IR_dacn_3  br_dacn_3  0  10u
CR_dacn_3  br_dacn_3  0  1.8p
CS_dacn_3  bs_dacn_3  0  1.8p

.tran 0.1n 2.2u
.save v(ar_tg10_3) v(br_tg10_3) v(bs_tg10_3) v(ar_tg10_6) v(br_tg10_6) v(bs_tg10_6) v(ar_tg10_9) v(br_tg10_9) v(bs_tg10_9) v(ar_tg50_3) v(br_tg50_3) v(bs_tg50_3) v(ar_tg50_6) v(br_tg50_6) v(bs_tg50_6) v(ar_tg50_9) v(br_tg50_9) v(bs_tg50_9) v(ar_tg5_3) v(br_tg5_3) v(bs_tg5_3) v(ar_tg5_6) v(br_tg5_6) v(bs_tg5_6) v(ar_tg5_9) v(br_tg5_9) v(bs_tg5_9) v(ar_bottom_3) v(br_bottom_3) v(bs_bottom_3) v(ar_bottom10_3) v(br_bottom10_3) v(bs_bottom10_3) v(ar_dacp_9) v(br_dacp_9) v(bs_dacp_9) v(ar_dacn_3) v(br_dacn_3) v(bs_dacn_3)

* on-resistance with 10 uA drawn, settling to 0.1 % of a 0.15 V step
.meas  tran  drop_tg10_3      avg   par('v(ar_tg10_3)-v(br_tg10_3)')          from=1.3u  to=1.45u
.meas  tran  drop_tg10_6      avg   par('v(ar_tg10_6)-v(br_tg10_6)')          from=1.3u  to=1.45u
.meas  tran  drop_tg10_9      avg   par('v(ar_tg10_9)-v(br_tg10_9)')          from=1.3u  to=1.45u
.meas  tran  drop_tg50_3      avg   par('v(ar_tg50_3)-v(br_tg50_3)')          from=1.3u  to=1.45u
.meas  tran  drop_tg50_6      avg   par('v(ar_tg50_6)-v(br_tg50_6)')          from=1.3u  to=1.45u
.meas  tran  drop_tg50_9      avg   par('v(ar_tg50_9)-v(br_tg50_9)')          from=1.3u  to=1.45u
.meas  tran  drop_tg5_3       avg   par('v(ar_tg5_3)-v(br_tg5_3)')            from=1.3u  to=1.45u
.meas  tran  drop_tg5_6       avg   par('v(ar_tg5_6)-v(br_tg5_6)')            from=1.3u  to=1.45u
.meas  tran  drop_tg5_9       avg   par('v(ar_tg5_9)-v(br_tg5_9)')            from=1.3u  to=1.45u
.meas  tran  drop_bottom_3    avg   par('v(ar_bottom_3)-v(br_bottom_3)')      from=1.3u  to=1.45u
.meas  tran  drop_bottom10_3  avg   par('v(ar_bottom10_3)-v(br_bottom10_3)')  from=1.3u  to=1.45u
.meas  tran  drop_dacp_9      avg   par('v(ar_dacp_9)-v(br_dacp_9)')          from=1.3u  to=1.45u
.meas  tran  drop_dacn_3      avg   par('v(ar_dacn_3)-v(br_dacn_3)')          from=1.3u  to=1.45u
.meas  tran  t_tg10_3         when  v(bs_tg10_3)=0.30015                      fall=1     td=1.5u
.meas  tran  t_tg10_6         when  v(bs_tg10_6)=0.59985                      rise=1     td=1.5u
.meas  tran  t_tg10_9         when  v(bs_tg10_9)=0.89985                      rise=1     td=1.5u
.meas  tran  t_tg50_3         when  v(bs_tg50_3)=0.30015                      fall=1     td=1.5u
.meas  tran  t_tg50_6         when  v(bs_tg50_6)=0.59985                      rise=1     td=1.5u
.meas  tran  t_tg50_9         when  v(bs_tg50_9)=0.89985                      rise=1     td=1.5u
.meas  tran  t_tg5_3          when  v(bs_tg5_3)=0.30015                       fall=1     td=1.5u
.meas  tran  t_tg5_6          when  v(bs_tg5_6)=0.59985                       rise=1     td=1.5u
.meas  tran  t_tg5_9          when  v(bs_tg5_9)=0.89985                       rise=1     td=1.5u
.meas  tran  t_bottom_3       when  v(bs_bottom_3)=0.30015                    fall=1     td=1.5u
.meas  tran  t_bottom10_3     when  v(bs_bottom10_3)=0.30015                  fall=1     td=1.5u
.meas  tran  t_dacp_9         when  v(bs_dacp_9)=0.89985                      rise=1     td=1.5u
.meas  tran  t_dacn_3         when  v(bs_dacn_3)=0.30015                      fall=1     td=1.5u
.meas  tran  ron_tg10_0v3_ohm      param='abs(drop_tg10_3)/10u'
.meas  tran  ron_tg10_0v6_ohm      param='abs(drop_tg10_6)/10u'
.meas  tran  ron_tg10_0v9_ohm      param='abs(drop_tg10_9)/10u'
.meas  tran  ron_tg50_0v3_ohm      param='abs(drop_tg50_3)/10u'
.meas  tran  ron_tg50_0v6_ohm      param='abs(drop_tg50_6)/10u'
.meas  tran  ron_tg50_0v9_ohm      param='abs(drop_tg50_9)/10u'
.meas  tran  ron_tg5_0v3_ohm       param='abs(drop_tg5_3)/10u'
.meas  tran  ron_tg5_0v6_ohm       param='abs(drop_tg5_6)/10u'
.meas  tran  ron_tg5_0v9_ohm       param='abs(drop_tg5_9)/10u'
.meas  tran  ron_bottom_0v3_ohm    param='abs(drop_bottom_3)/10u'
.meas  tran  ron_bottom10_0v3_ohm  param='abs(drop_bottom10_3)/10u'
.meas  tran  ron_dacp_0v9_ohm      param='abs(drop_dacp_9)/10u'
.meas  tran  ron_dacn_0v3_ohm      param='abs(drop_dacn_3)/10u'
.meas  tran  settle_tg10_ns      param='(max(max(t_tg10_3,t_tg10_6),t_tg10_9)-1.5u)*1e9'
.meas  tran  settle_tg50_ns      param='(max(max(t_tg50_3,t_tg50_6),t_tg50_9)-1.5u)*1e9'
.meas  tran  settle_tg5_ns       param='(max(max(t_tg5_3,t_tg5_6),t_tg5_9)-1.5u)*1e9'
.meas  tran  settle_bottom_ns    param='(t_bottom_3-1.5u)*1e9'
.meas  tran  settle_bottom10_ns  param='(t_bottom10_3-1.5u)*1e9'
.meas  tran  settle_dacp_ns      param='(t_dacp_9-1.5u)*1e9'
.meas  tran  settle_dacn_ns      param='(t_dacn_3-1.5u)*1e9'
.end
