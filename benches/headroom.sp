Pepcap OTA headroom of the pair, tail and mirror devices, code 7
*------------------------------------------------------------------------------
* headroom.sp    |Vds| over |Vdsat| of the OTA's pair, tail and mirror
*------------------------------------------------------------------------------
* Device figures by @m name, so the crossing run simulates this bench on the
* schematic, whose operating point the capacitance-only extraction keeps.
* CI does not run it.
.param mic_pk=0 mic_ac=0 b0=1 b1=1 b2=1 b3=0
.include benches/channel.inc
.options gmin=1e-15

.control
set num_threads=1
op
let xin1_mv  = 1e3 * (abs(@m.x1.xota.xin1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xota.xin1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let xin2_mv  = 1e3 * (abs(@m.x1.xota.xin2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xota.xin2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let xtail_mv = 1e3 * (abs(@m.x1.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
let xmir1_mv = 1e3 * (abs(@m.x1.xota.xmir1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xota.xmir1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let xmir2_mv = 1e3 * (abs(@m.x1.xota.xmir2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xota.xmir2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let out_mid_mv = 1e3 * (v(out) - v(vdd) / 2)
print xin1_mv xin2_mv xtail_mv xmir1_mv xmir2_mv out_mid_mv
.endc
.end
