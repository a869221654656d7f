v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {actank 5 GHz tile: core + transformer model + C_CM / C_DM banks} -400 -560 0 0 0.4 0.4 {}
T {Banks: the bank compiler's 3-bit C_CM (xbcm) and C_DM (xbdm) subckts (./actank bank, written into the deck by lib/actank/bench.tcl);} -400 -520 0 0 0.25 0.25 {}
T {CBCM1/2 (side to VSS) and CBDM (bridge) are the fixed part of the tank. Transformer: tile_xfmr_model} -400 -495 0 0 0.25 0.25 {}
T {(.subckt actank_xfmr P N CT SUB written into the deck by lib/actank/bench.tcl).} -400 -470 0 0 0.25 0.25 {}
T {xwire: tank wiring C of the drawn tile (.subckt actank_wiring, layout-derived: actank::tile::wiring_model; no LVS counterpart).} -400 -445 0 0 0.25 0.25 {}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -395 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -370 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -380 -345 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -380 -320 0 0 {name=p5 lab=VTUNE}
C {ipin.sym} -380 -295 0 0 {name=p6 lab=VN_BIAS}
C {iopin.sym} -380 -270 0 0 {name=p7 lab=VP_BIAS}
C {iopin.sym} -380 -170 0 0 {name=p11 lab=IBIAS}
C {ipin.sym} -380 -245 0 0 {name=p8 lab=B0}
C {ipin.sym} -380 -220 0 0 {name=p9 lab=B1}
C {ipin.sym} -380 -195 0 0 {name=p10 lab=B2}
C {core.sym} 0 0 0 0 {name=xcore wn=\{d_wn\} nfn=\{d_nfn\} wp=\{d_wp\} nfp=\{d_nfp\} wcn=\{d_wcn\} wcp=\{d_wcp\} lrb=\{d_lrb\} lrc=\{d_lrc\} wv=\{d_wv\} lv=\{d_lv\} vm=\{d_vm\} wdec=\{d_wdec\} ldec=\{d_ldec\} mdec=\{d_mdec\} wcd=\{d_wcd\} mcd=\{d_mcd\} wb=\{d_wb\} wt=\{d_wt\} lt=\{d_lt\} nft=\{d_nft\} wbt=\{d_wbt\} mdt=\{d_mdt\} mct=\{d_mct\} wbp=\{d_wbp\} lbp=\{d_lbp\} lb=\{d_lb\}}
C {lab_pin.sym} 0 -100 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -20 0 1 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 100 20 0 1 {name=l14 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 100 60 0 1 {name=l15 sig_type=std_logic lab=CT}
C {lab_pin.sym} -100 -60 0 0 {name=l16 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} -100 -40 0 0 {name=l17 sig_type=std_logic lab=VN_BIAS}
C {lab_pin.sym} -100 -20 0 0 {name=l18 sig_type=std_logic lab=VP_BIAS}
C {lab_pin.sym} -100 40 0 0 {name=l18b sig_type=std_logic lab=IBIAS}
C {tile_xfmr_model.sym} 400 0 0 0 {name=xxfmr model=actank_xfmr}
C {lab_pin.sym} 360 -40 0 0 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 360 40 0 0 {name=l20 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 440 0 0 1 {name=l21 sig_type=std_logic lab=CT}
C {lab_pin.sym} 400 60 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=CBCM1 model=cap_mim_m3_1 W=\{d_wcm\} L=\{d_wcm\} MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l23 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 -70 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=CBCM2 model=cap_mim_m3_1 W=\{d_wcm\} L=\{d_wcm\} MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 -70 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=CBDM model=cap_mim_m3_1 W=\{d_wbr\} L=\{d_wbr\} MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 1 {name=l27 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 900 -70 0 1 {name=l28 sig_type=std_logic lab=OUTN}
C {tile_bank_model.sym} 1100 0 0 0 {name=xbcm model=actank_bank_cm}
C {lab_pin.sym} 1180 0 0 1 {name=lxbcm1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 20 0 1 {name=lxbcm2 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 40 0 1 {name=lxbcm3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 60 0 0 {name=lxbcm4 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1020 80 0 0 {name=lxbcm5 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1020 100 0 0 {name=lxbcm6 sig_type=std_logic lab=B2}
C {tile_bank_model.sym} 1400 0 0 0 {name=xbdm model=actank_bank_dm}
C {lab_pin.sym} 1480 0 0 1 {name=lxbdm1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1480 20 0 1 {name=lxbdm2 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 40 0 1 {name=lxbdm3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 60 0 0 {name=lxbdm4 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1320 80 0 0 {name=lxbdm5 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1320 100 0 0 {name=lxbdm6 sig_type=std_logic lab=B2}
C {tile_wiring_model.sym} 1700 0 0 0 {name=xwire model=actank_wiring}
C {lab_pin.sym} 1620 0 0 0 {name=lw0 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1620 20 0 0 {name=lw1 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1620 40 0 0 {name=lw2 sig_type=std_logic lab=CT}
C {lab_pin.sym} 1620 60 0 0 {name=lw3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 80 0 0 {name=lw4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=lw5 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1620 120 0 0 {name=lw6 sig_type=std_logic lab=VN_BIAS}
C {lab_pin.sym} 1620 140 0 0 {name=lw7 sig_type=std_logic lab=VP_BIAS}
C {lab_pin.sym} 1620 160 0 0 {name=lw8 sig_type=std_logic lab=IBIAS}
