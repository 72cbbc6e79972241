* cnt12 bench: selector and counter at 0.736 GHz and 2.6 GHz
.include $ROOT/cells/ro_sel.sp
.include $ROOT/cells/icg.sp
.include $ROOT/cells/tff.sp
.include $ROOT/cells/tm_drv.sp

* clock gate and ripple chain of the counter core, on a supply of their own
.subckt cnt12 clk gate rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd vss
Xg clk gate gclk vdd vss icg
Xt0 gclk rst q0 qb0 vdd vss tff
Xt1 q0 rst q1 qb1 vdd vss tff
Xt2 q1 rst q2 qb2 vdd vss tff
Xt3 q2 rst q3 qb3 vdd vss tff
Xt4 q3 rst q4 qb4 vdd vss tff
Xt5 q4 rst q5 qb5 vdd vss tff
Xt6 q5 rst q6 qb6 vdd vss tff
Xt7 q6 rst q7 qb7 vdd vss tff
Xt8 q7 rst q8 qb8 vdd vss tff
Xt9 q8 rst q9 qb9 vdd vss tff
Xt10 q9 rst q10 qb10 vdd vss tff
Xt11 q10 rst q11 qb11 vdd vss tff
.ends cnt12
* periods, counts and window times of both copies
.param Ts=1.36n Ns=100 Tf=384.615p Nf=400 td=1n
.param tos={td+20*Ts+0.75*Ts} tcs={tos+Ns*Ts} tes={tcs+10*Ts}
.param tof={td+65*Tf+0.75*Tf} tcf={tof+Nf*Tf} tef={tcf+10*Tf}
.param tread=195n tstop=210n

* supplies, one set a copy
Venv venv 0 {vdd}
Vcs vcs 0 {vdd}
Vss_ vss_s 0 {vdd}
Vts vts 0 {vdd}
Vcf vcf 0 {vdd}
Vsf vss_f 0 {vdd}
Vtf vtf 0 {vdd}

* preset released 20 ns before the gates open
Vrst rsti 0 pwl(0 {vdd} 4.9n {vdd} 5.1n 0)
Rrst rsti rstr 100
Xbrst rst rstr venv 0 sg13g2_buf_2

* static controls, P tap resting low
Xbsel sel 0 venv 0 sg13g2_buf_2
Xbtm tm 0 venv 0 sg13g2_buf_2
Xtapp tapp venv venv 0 sg13g2_inv_2

* 0.736 GHz copy
Vcks cksi 0 pulse(0 {vdd} {td} 20p 20p {Ts/2-20p} {Ts})
Rcks cksi cksr 100
Vens ensi 0 pwl(0 0 1.9n 0 2.1n {vdd} {tes-100p} {vdd} {tes+100p} 0)
Rens ensi ensr 100
Xnds ringbs cksr ensr venv 0 sg13g2_nand2_1
Xtaps taps ringbs venv 0 sg13g2_inv_2
Vgs gsi 0 pwl(0 0 {tos-100p} 0 {tos+100p} {vdd} {tcs-100p} {vdd} {tcs+100p} 0)
Rgs gsi gsr 100
Xbgs gates gsr venv 0 sg13g2_buf_2
Xsels taps tapp sel clks vss_s 0 ro_sel
Xcs clks gates rst qs0 qs1 qs2 qs3 qs4 qs5 qs6 qs7 qs8 qs9 qs10 qs11 vcs 0 cnt12
Xtms tm qs5 touts vts 0 tm_drv
Cpads touts 0 0.5p
Xrs0 rs0 qs0 venv 0 sg13g2_inv_1
Xrs1 rs1 qs1 venv 0 sg13g2_inv_1
Xrs2 rs2 qs2 venv 0 sg13g2_inv_1
Xrs3 rs3 qs3 venv 0 sg13g2_inv_1
Xrs4 rs4 qs4 venv 0 sg13g2_inv_1
Xrs5 rs5 qs5 venv 0 sg13g2_inv_1
Xrs6 rs6 qs6 venv 0 sg13g2_inv_1
Xrs7 rs7 qs7 venv 0 sg13g2_inv_1
Xrs8 rs8 qs8 venv 0 sg13g2_inv_1
Xrs9 rs9 qs9 venv 0 sg13g2_inv_1
Xrs10 rs10 qs10 venv 0 sg13g2_inv_1
Xrs11 rs11 qs11 venv 0 sg13g2_inv_1

* 2.6 GHz copy
Vckf ckfi 0 pulse(0 {vdd} {td} 20p 20p {Tf/2-20p} {Tf})
Rckf ckfi ckfr 100
Venf enfi 0 pwl(0 0 1.9n 0 2.1n {vdd} {tef-50p} {vdd} {tef+50p} 0)
Renf enfi enfr 100
Xndf ringbf ckfr enfr venv 0 sg13g2_nand2_1
Xtapf tapf ringbf venv 0 sg13g2_inv_2
Vgf gfi 0 pwl(0 0 {tof-50p} 0 {tof+50p} {vdd} {tcf-50p} {vdd} {tcf+50p} 0)
Rgf gfi gfr 100
Xbgf gatef gfr venv 0 sg13g2_buf_2
Xself tapf tapp sel clkf vss_f 0 ro_sel
Xcf clkf gatef rst qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 vcf 0 cnt12
Xtmf tm qf5 toutf vtf 0 tm_drv
Cpadf toutf 0 0.5p
Xrf0 rf0 qf0 venv 0 sg13g2_inv_1
Xrf1 rf1 qf1 venv 0 sg13g2_inv_1
Xrf2 rf2 qf2 venv 0 sg13g2_inv_1
Xrf3 rf3 qf3 venv 0 sg13g2_inv_1
Xrf4 rf4 qf4 venv 0 sg13g2_inv_1
Xrf5 rf5 qf5 venv 0 sg13g2_inv_1
Xrf6 rf6 qf6 venv 0 sg13g2_inv_1
Xrf7 rf7 qf7 venv 0 sg13g2_inv_1
Xrf8 rf8 qf8 venv 0 sg13g2_inv_1
Xrf9 rf9 qf9 venv 0 sg13g2_inv_1
Xrf10 rf10 qf10 venv 0 sg13g2_inv_1
Xrf11 rf11 qf11 venv 0 sg13g2_inv_1

.save v(qs0) v(qs1) v(qs2) v(qs3) v(qs4) v(qs5) v(qs6) v(qs7) v(qs8) v(qs9) v(qs10) v(qs11)
.save v(qf0) v(qf1) v(qf2) v(qf3) v(qf4) v(qf5) v(qf6) v(qf7) v(qf8) v(qf9) v(qf10) v(qf11)
.save v(xcs.gclk) v(xcf.gclk) i(vcs) i(vss_) i(vts) i(vcf) i(vsf) i(vtf)
.tran 100p {tstop}

* codes, read with the rings stopped
.meas tran bs0 find v(qs0) at={tread}
.meas tran bs1 find v(qs1) at={tread}
.meas tran bs2 find v(qs2) at={tread}
.meas tran bs3 find v(qs3) at={tread}
.meas tran bs4 find v(qs4) at={tread}
.meas tran bs5 find v(qs5) at={tread}
.meas tran bs6 find v(qs6) at={tread}
.meas tran bs7 find v(qs7) at={tread}
.meas tran bs8 find v(qs8) at={tread}
.meas tran bs9 find v(qs9) at={tread}
.meas tran bs10 find v(qs10) at={tread}
.meas tran bs11 find v(qs11) at={tread}
.meas tran bf0 find v(qf0) at={tread}
.meas tran bf1 find v(qf1) at={tread}
.meas tran bf2 find v(qf2) at={tread}
.meas tran bf3 find v(qf3) at={tread}
.meas tran bf4 find v(qf4) at={tread}
.meas tran bf5 find v(qf5) at={tread}
.meas tran bf6 find v(qf6) at={tread}
.meas tran bf7 find v(qf7) at={tread}
.meas tran bf8 find v(qf8) at={tread}
.meas tran bf9 find v(qf9) at={tread}
.meas tran bf10 find v(qf10) at={tread}
.meas tran bf11 find v(qf11) at={tread}
.meas tran code_typ param='(bs0>vdd/2)+2*(bs1>vdd/2)+4*(bs2>vdd/2)+8*(bs3>vdd/2)+16*(bs4>vdd/2)+32*(bs5>vdd/2)+64*(bs6>vdd/2)+128*(bs7>vdd/2)+256*(bs8>vdd/2)+512*(bs9>vdd/2)+1024*(bs10>vdd/2)+2048*(bs11>vdd/2)'
.meas tran code_2g6 param='(bf0>vdd/2)+2*(bf1>vdd/2)+4*(bf2>vdd/2)+8*(bf3>vdd/2)+16*(bf4>vdd/2)+32*(bf5>vdd/2)+64*(bf6>vdd/2)+128*(bf7>vdd/2)+256*(bf8>vdd/2)+512*(bf9>vdd/2)+1024*(bf10>vdd/2)+2048*(bf11>vdd/2)'

* the N-th fall at gclk must be the last one
.meas tran tns when v(xcs.gclk)={vdd/2} fall={Ns}
.meas tran tls when v(xcs.gclk)={vdd/2} fall=last
.meas tran tnf when v(xcf.gclk)={vdd/2} fall={Nf}
.meas tran tlf when v(xcf.gclk)={vdd/2} fall=last
.meas tran expected_typ param='Ns'
.meas tran edges_typ param='abs(tns-tls)<1p ? Ns : -1'
.meas tran count_err_typ param='abs(code_typ+1-edges_typ)'
.meas tran expected_2g6 param='Nf'
.meas tran edges_2g6 param='abs(tnf-tlf)<1p ? Nf : -1'
.meas tran count_err_2g6 param='abs(code_2g6+1-edges_2g6)'

* active power while counting
.meas tran ics avg i(vcs) from={tos+5n} to={tcs-5n}
.meas tran iss avg i(vss_) from={tos+5n} to={tcs-5n}
.meas tran icf avg i(vcf) from={tof+5n} to={tcf-5n}
.meas tran isf avg i(vsf) from={tof+5n} to={tcf-5n}
.meas tran p_active_typ_uw param='-(ics+iss)*vdd*1e6'
.meas tran p_active_2g6_uw param='-(icf+isf)*vdd*1e6'

* holding current with the code held
.meas tran ihc avg i(vcs) from={tread} to={tstop}
.meas tran ihs avg i(vss_) from={tread} to={tstop}
.meas tran iht avg i(vts) from={tread} to={tstop}
.meas tran i_hold_cnt_ua param='-ihc*1e6'
.meas tran i_hold_rest_ua param='-(ihs+iht)*1e6'
.end
