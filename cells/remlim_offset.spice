* ============================================================================
* remlim_offset.spice   gm-C offset integrator
* ============================================================================

.subckt remlim_offset vdd vss senp senn corp corn nbias fast acq

* mode inverters
xmacqbn       acq_b        acq        vss          vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmacqbp       acq_b        acq        vdd          vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmfastbn      fast_b       fast       vss          vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmfastbp      fast_b       fast       vdd          vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bias reference
xmref         pmirror      nbias      vss          vss  sg13_lv_nmos w=0.5u l=14u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrefsw       pref_top     vss        vdd          vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpref        pmirror      pmirror    ps_ref       vdd  sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrpref        pref_top     ps_ref     vss          rppd w=0.5u l=230u
xmcopysw      pcopy_top    vss        vdd          vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpcopy       ntail        pmirror    ps_copy      vdd  sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrpcopy       pcopy_top    ps_copy    vss          rppd w=0.5u l=230u
xmntsw        ntail        vdd        ntail_d      vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnref        ntail_d      ntail      ns_ref       vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrnref        ns_ref       vss        vss          rppd w=0.5u l=96u

* isolation
xrisop        senp         gatep      vss          rhigh w=0.5u l=3.4u
xrison        senn         gaten      vss          rhigh w=0.5u l=3.4u

* main pair
* Each side is a stack of short segments, which keeps the pair saturated with its input
* common mode near vdd. Half B is on in fast mode only, and its gates are pulled to vss
* when off so that the idle half cannot join corp and corn through its floating source.
xminap0       minap_0      gatep      sourcea      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.34p pd=1.38u ps=2.68u
xminap1       minap_1      gatep      minap_0      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap2       minap_2      gatep      minap_1      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap3       minap_3      gatep      minap_2      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap4       minap_4      gatep      minap_3      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap5       minap_5      gatep      minap_4      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap6       minap_6      gatep      minap_5      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap7       minap_7      gatep      minap_6      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap8       minap_8      gatep      minap_7      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap9       minap_9      gatep      minap_8      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap10      minap_10     gatep      minap_9      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap11      minap_11     gatep      minap_10     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap12      minap_12     gatep      minap_11     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap13      minap_13     gatep      minap_12     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap14      minap_14     gatep      minap_13     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap15      minap_15     gatep      minap_14     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap16      minap_16     gatep      minap_15     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap17      minap_17     gatep      minap_16     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap18      minap_18     gatep      minap_17     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminap19      corn         gatep      minap_18     vss  sg13_lv_nmos w=1u l=1u ad=0.34p as=0.19p pd=2.68u ps=1.38u
xminan0       minan_0      gaten      sourcea      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.34p pd=1.38u ps=2.68u
xminan1       minan_1      gaten      minan_0      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan2       minan_2      gaten      minan_1      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan3       minan_3      gaten      minan_2      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan4       minan_4      gaten      minan_3      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan5       minan_5      gaten      minan_4      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan6       minan_6      gaten      minan_5      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan7       minan_7      gaten      minan_6      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan8       minan_8      gaten      minan_7      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan9       minan_9      gaten      minan_8      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan10      minan_10     gaten      minan_9      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan11      minan_11     gaten      minan_10     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan12      minan_12     gaten      minan_11     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan13      minan_13     gaten      minan_12     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan14      minan_14     gaten      minan_13     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan15      minan_15     gaten      minan_14     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan16      minan_16     gaten      minan_15     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan17      minan_17     gaten      minan_16     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan18      minan_18     gaten      minan_17     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminan19      corp         gaten      minan_18     vss  sg13_lv_nmos w=1u l=1u ad=0.34p as=0.19p pd=2.68u ps=1.38u
xmtswa        sourcea      vdd        taila        vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmntaila0     taila        ntail      ns_taila0    vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrntaila0     ns_taila0    vss        vss          rppd w=0.5u l=96u
xmntaila1     taila        ntail      ns_taila1    vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrntaila1     ns_taila1    vss        vss          rppd w=0.5u l=96u
xmlswap       loadap       vss        vdd          vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmploadap     corp         vcmfb      ps_loadap    vdd  sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrploadap     loadap       ps_loadap  vss          rppd w=0.5u l=230u
xmlswan       loadan       vss        vdd          vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmploadan     corn         vcmfb      ps_loadan    vdd  sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrploadan     loadan       ps_loadan  vss          rppd w=0.5u l=230u
xmgswbp       gatebp       fast_b     gatep        vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgoffbp      gatebp       fast_b     vss          vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmgswbn       gatebn       fast_b     gaten        vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgoffbn      gatebn       fast_b     vss          vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminbp0       minbp_0      gatebp     sourceb      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.34p pd=1.38u ps=2.68u
xminbp1       minbp_1      gatebp     minbp_0      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp2       minbp_2      gatebp     minbp_1      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp3       minbp_3      gatebp     minbp_2      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp4       minbp_4      gatebp     minbp_3      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp5       minbp_5      gatebp     minbp_4      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp6       minbp_6      gatebp     minbp_5      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp7       minbp_7      gatebp     minbp_6      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp8       minbp_8      gatebp     minbp_7      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp9       minbp_9      gatebp     minbp_8      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp10      minbp_10     gatebp     minbp_9      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp11      minbp_11     gatebp     minbp_10     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp12      minbp_12     gatebp     minbp_11     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp13      minbp_13     gatebp     minbp_12     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp14      minbp_14     gatebp     minbp_13     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp15      minbp_15     gatebp     minbp_14     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp16      minbp_16     gatebp     minbp_15     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp17      minbp_17     gatebp     minbp_16     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp18      minbp_18     gatebp     minbp_17     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbp19      corn         gatebp     minbp_18     vss  sg13_lv_nmos w=1u l=1u ad=0.34p as=0.19p pd=2.68u ps=1.38u
xminbn0       minbn_0      gatebn     sourceb      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.34p pd=1.38u ps=2.68u
xminbn1       minbn_1      gatebn     minbn_0      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn2       minbn_2      gatebn     minbn_1      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn3       minbn_3      gatebn     minbn_2      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn4       minbn_4      gatebn     minbn_3      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn5       minbn_5      gatebn     minbn_4      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn6       minbn_6      gatebn     minbn_5      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn7       minbn_7      gatebn     minbn_6      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn8       minbn_8      gatebn     minbn_7      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn9       minbn_9      gatebn     minbn_8      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn10      minbn_10     gatebn     minbn_9      vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn11      minbn_11     gatebn     minbn_10     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn12      minbn_12     gatebn     minbn_11     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn13      minbn_13     gatebn     minbn_12     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn14      minbn_14     gatebn     minbn_13     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn15      minbn_15     gatebn     minbn_14     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn16      minbn_16     gatebn     minbn_15     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn17      minbn_17     gatebn     minbn_16     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn18      minbn_18     gatebn     minbn_17     vss  sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
xminbn19      corp         gatebn     minbn_18     vss  sg13_lv_nmos w=1u l=1u ad=0.34p as=0.19p pd=2.68u ps=1.38u
xmtswb        sourceb      fast       tailb        vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmntailb0     tailb        ntail      ns_tailb0    vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrntailb0     ns_tailb0    vss        vss          rppd w=0.5u l=96u
xmntailb1     tailb        ntail      ns_tailb1    vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrntailb1     ns_tailb1    vss        vss          rppd w=0.5u l=96u
xmlswbp       loadbp       fast_b     vdd          vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmploadbp     corp         vcmfb      ps_loadbp    vdd  sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrploadbp     loadbp       ps_loadbp  vss          rppd w=0.5u l=230u
xmlswbn       loadbn       fast_b     vdd          vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmploadbn     corn         vcmfb      ps_loadbn    vdd  sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrploadbn     loadbn       ps_loadbn  vss          rppd w=0.5u l=230u

* acquisition pair
* Gated at the inputs like half B. In low-power mode the source resistor halves its gm.
xmqgswp       qgatep       acq_b      gatep        vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmqgoffp      qgatep       acq_b      vss          vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmqgswn       qgaten       acq_b      gaten        vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmqgoffn      qgaten       acq_b      vss          vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmqp          corn         qgatep     qsourcep     vss  sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmqn          corp         qgaten     qsourcen     vss  sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrqdeg        qsourcep     qsourcen   vss          rhigh w=0.5u l=5.5u
xmqdegsw      qsourcep     fast       qsourcen     vss  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmqtswp       qsourcep     acq        qtailp       vss  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnqtailp     qtailp       ntail      ns_qtailp    vss  sg13_lv_nmos w=320u l=2u ng=40 ad=60.8p as=63.2p pd=335.2u ps=351.8u
xrnqtailp     ns_qtailp    vss        vss          rppd w=0.5u l=2.4u
xmqtswn       qsourcen     acq        qtailn       vss  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnqtailn     qtailn       ntail      ns_qtailn    vss  sg13_lv_nmos w=320u l=2u ng=40 ad=60.8p as=63.2p pd=335.2u ps=351.8u
xrnqtailn     ns_qtailn    vss        vss          rppd w=0.5u l=2.4u
xmqlswp       qloadp       acq_b      vdd          vdd  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpqloadp     corp         vcmfb      ps_qloadp    vdd  sg13_lv_pmos w=94u l=1u ng=6 ad=17.86p as=22.56p pd=96.28u ps=128.2u
xrpqloadp     qloadp       ps_qloadp  vss          rppd w=0.5u l=5.75u
xmqlswn       qloadn       acq_b      vdd          vdd  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpqloadn     corn         vcmfb      ps_qloadn    vdd  sg13_lv_pmos w=94u l=1u ng=6 ad=17.86p as=22.56p pd=96.28u ps=128.2u
xrpqloadn     qloadn       ps_qloadn  vss          rppd w=0.5u l=5.75u

* integrating capacitors
xcintp       corp         vss        cap_cmim w=41u l=41u
xcintn       corn         vss        cap_cmim w=41u l=41u

* common-mode reference
xrreftop      vdd          vref       vss          rhigh w=0.5u l=169u
xrrefbot      vref         vss        vss          rhigh w=0.5u l=237u

* common-mode sense
xmcmas        sensedrain   corp       cmas         vss  sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmcmar        vcmfb        vref       cmar         vss  sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrcma         cmas         cmar       vss          rhigh w=0.5u l=68u
xmcmswas      cmas         vdd        cmtailas     vss  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmncmas0      cmtailas     ntail      ns_cmas0     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmas0      ns_cmas0     vss        vss          rppd w=0.5u l=96u
xmncmas1      cmtailas     ntail      ns_cmas1     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmas1      ns_cmas1     vss        vss          rppd w=0.5u l=96u
xmncmas2      cmtailas     ntail      ns_cmas2     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmas2      ns_cmas2     vss        vss          rppd w=0.5u l=96u
xmncmas3      cmtailas     ntail      ns_cmas3     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmas3      ns_cmas3     vss        vss          rppd w=0.5u l=96u
xmcmswar      cmar         vdd        cmtailar     vss  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmncmar0      cmtailar     ntail      ns_cmar0     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmar0      ns_cmar0     vss        vss          rppd w=0.5u l=96u
xmncmar1      cmtailar     ntail      ns_cmar1     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmar1      ns_cmar1     vss        vss          rppd w=0.5u l=96u
xmncmar2      cmtailar     ntail      ns_cmar2     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmar2      ns_cmar2     vss        vss          rppd w=0.5u l=96u
xmncmar3      cmtailar     ntail      ns_cmar3     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmar3      ns_cmar3     vss        vss          rppd w=0.5u l=96u
xmcmbs        sensedrain   corn       cmbs         vss  sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmcmbr        vcmfb        vref       cmbr         vss  sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrcmb         cmbs         cmbr       vss          rhigh w=0.5u l=68u
xmcmswbs      cmbs         vdd        cmtailbs     vss  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmncmbs0      cmtailbs     ntail      ns_cmbs0     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmbs0      ns_cmbs0     vss        vss          rppd w=0.5u l=96u
xmncmbs1      cmtailbs     ntail      ns_cmbs1     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmbs1      ns_cmbs1     vss        vss          rppd w=0.5u l=96u
xmncmbs2      cmtailbs     ntail      ns_cmbs2     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmbs2      ns_cmbs2     vss        vss          rppd w=0.5u l=96u
xmncmbs3      cmtailbs     ntail      ns_cmbs3     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmbs3      ns_cmbs3     vss        vss          rppd w=0.5u l=96u
xmcmswbr      cmbr         vdd        cmtailbr     vss  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmncmbr0      cmtailbr     ntail      ns_cmbr0     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmbr0      ns_cmbr0     vss        vss          rppd w=0.5u l=96u
xmncmbr1      cmtailbr     ntail      ns_cmbr1     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmbr1      ns_cmbr1     vss        vss          rppd w=0.5u l=96u
xmncmbr2      cmtailbr     ntail      ns_cmbr2     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmbr2      ns_cmbr2     vss        vss          rppd w=0.5u l=96u
xmncmbr3      cmtailbr     ntail      ns_cmbr3     vss  sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrncmbr3      ns_cmbr3     vss        vss          rppd w=0.5u l=96u

* common-mode load
xmcmdsw       cmdiode      vss        vdd          vdd  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpcmd0       vcmfb        vcmfb      ps_cmd0      vdd  sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrpcmd0       cmdiode      ps_cmd0    vss          rppd w=0.5u l=230u
xmpcmd1       vcmfb        vcmfb      ps_cmd1      vdd  sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrpcmd1       cmdiode      ps_cmd1    vss          rppd w=0.5u l=230u
xmpcmd2       vcmfb        vcmfb      ps_cmd2      vdd  sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrpcmd2       cmdiode      ps_cmd2    vss          rppd w=0.5u l=230u
xmpcmd3       vcmfb        vcmfb      ps_cmd3      vdd  sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrpcmd3       cmdiode      ps_cmd3    vss          rppd w=0.5u l=230u
xmpcmd4       vcmfb        vcmfb      ps_cmd4      vdd  sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrpcmd4       cmdiode      ps_cmd4    vss          rppd w=0.5u l=230u
xmpcmd5       vcmfb        vcmfb      ps_cmd5      vdd  sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrpcmd5       cmdiode      ps_cmd5    vss          rppd w=0.5u l=230u
xmpcmd6       vcmfb        vcmfb      ps_cmd6      vdd  sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrpcmd6       cmdiode      ps_cmd6    vss          rppd w=0.5u l=230u
xmpcmd7       vcmfb        vcmfb      ps_cmd7      vdd  sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrpcmd7       cmdiode      ps_cmd7    vss          rppd w=0.5u l=230u
xmdummy       sensedrain   sensedrain dummy_s      vdd  sg13_lv_pmos w=64u l=4u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
xrdummy       vdd          dummy_s    vss          rppd w=0.5u l=28.75u

.ends remlim_offset
