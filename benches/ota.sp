Pepcap OTA open-loop gain and unity-gain frequency with 2 pF, block alone
*------------------------------------------------------------------------------
* ota.sp    OTA open-loop response with 2 pF
*------------------------------------------------------------------------------
.include cells/pepcap.spice
.options gmin=1e-15

* ---------------------------------------------------------------- operating point
* IB sinks the bias block's nominal 1.6 uA, INP at the reference's 0.35 VDD.
* OUT returns to INN through 1 TOhm, and 1 F carries the drive, so the loop
* is open above a few mHz while DC holds the unity-gain point.
vdd    VDD    0  dc {vdd}
vinp   INP    0  dc {0.35*vdd}
vset   SETTLE 0  dc 0
iib    IB     0  dc 1.6u
* The drive enters INN, so the phase starts at 180 deg and the phase margin
* in unity feedback is the phase left at the crossing.
vin    DRIVE  0  dc 0 ac 1
cdrive DRIVE  INN 1
rfb    OUT    INN 1e12
cload  OUT    0  2p

xdut   VDD 0 INP INN OUT IB SETTLE TAIL       pepcap_ota
xwell  VDD 0 INP IB TAIL                      pepcap_ota_wells

.control
set num_threads=1
ac dec 40 1 1g
let gain = db(v(out))
let phase = 180 * cph(v(out)) / pi
meas ac gain_db find gain at=10
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find phase when gain=0 fall=1
let ugf_mhz = ugf / 1e6
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&phase_ugf"
.endc
.end
