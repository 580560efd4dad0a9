*------------------------------------------------------------------------------
* kit_wells.spice    Well-diode models for the drawn wells
*------------------------------------------------------------------------------
* The kit's n-well diode is only a .model card in libs.tech/ngspice, and the
* p-well and deep n-well diodes come as subcircuits whose tiny series
* resistance put about 0.25 uA of false current into a well node in ngspice. The
* three cards are repeated here under local names, with the kit's values and
* rs = 0; the scale factors of 1 keep the nominal junction capacitance.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1

.model pepcap_ps2nw d
+ level = 3          tlevc = 1          area  = 1e12       n     = 1.0791
+ cj    = '9.155e-5*1e-12*sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult'
+ cjsw  = '5.822e-10*1e-6*sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult'
+ mj    = 0.4509     mjsw  = 0.2433     pb    = 0.5348     php   = 0.5348
+ cta   = 0.00165    ctp   = 0.0008     tpb   = 0.0022563  tphp  = 0.00165
+ js    = 4.21e-18   jsw   = 4.94e-18   rs    = 0          ik    = 2.08e3
+ bv    = 16.848     ibv   = 0.00106    eg    = 1.17       xti   = 5.2
+ tref  = 30         gap1  = 0.000473   gap2  = 1110       xoi   = 10000      xom   = 10000
.model pepcap_pw2dn d
+ level = 3          tlevc = 1          area  = 1e12       n     = 1.0791
+ cj    = {sw_pw_dnw_cj*1e-12}
+ cjsw  = {3.743e-10*1e-6*sw_func_pw_dnw_cj}
+ mj    = 0.33982    mjsw  = 0.23357    pb    = 0.58758    php   = 0.5348
+ cta   = 0.0016157  ctp   = 0.0008     tpb   = 0.0025003  tphp  = 0.001675
+ js    = 1.4693e-17 jsw   = 7.41e-18   rs    = 0          ik    = 2.08e3
+ bv    = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}            ibv   = 0.00106
+ eg    = 1.17       xti   = 3          tref  = 30
+ gap1  = 0.000473   gap2  = 1110       xoi   = 10000      xom   = 10000
.model pepcap_ps2dn d
+ level = 3          tlevc = 1          area  = 1e12       n     = 1.0791
+ cj    = {sw_dnw_sub_cj*1e-12}
+ cjsw  = {8.1664e-10*1e-6*sw_func_dnw_sub_cj}
+ mj    = 0.49       mjsw  = 0.20024    pb    = 0.5348     php   = 0.5348
+ cta   = 0.0016157  ctp   = 0.0008     tpb   = 0.0025003  tphp  = 0.001675
+ js    = 6.1049e-17 jsw   = 8.1115e-16 rs    = 0          ik    = 2.08e3
+ bv    = {16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}           ibv   = 0.00106
+ eg    = 1.17       xti   = 1          tref  = 30
+ gap1  = 0.000473   gap2  = 1110       xoi   = 10000      xom   = 10000
