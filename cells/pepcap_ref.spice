*------------------------------------------------------------------------------
* pepcap_ref.spice    Mid-supply and input reference taps
*------------------------------------------------------------------------------
.subckt pepcap_ref VDD VSS VMID VREF

* ---------------------------------------------------------------- string
* 20 identical units of about 50 kOhm, VREF on tap 7 and VMID on tap 10.
* VREF at 0.35 VDD keeps the OTA's pair 95 mV over Vdsat at fs, 85 C and
* 1.62 V, and its tail 220 mV over at sf, -40 C and 1.62 V.
XR20  VDD   T19   VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR19  T19   T18   VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR18  T18   T17   VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR17  T17   T16   VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR16  T16   T15   VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR15  T15   T14   VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR14  T14   T13   VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR13  T13   T12   VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR12  T12   T11   VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR11  T11   VMID  VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR10  VMID  T9    VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR09  T9    T8    VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR08  T8    VREF  VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR07  VREF  T6    VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR06  T6    T5    VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR05  T5    T4    VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR04  T4    T3    VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR03  T3    T2    VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR02  T2    T1    VSS sky130_fd_pr__res_high_po w=0.5 l=77
XR01  T1    VSS   VSS sky130_fd_pr__res_high_po w=0.5 l=77

* ---------------------------------------------------------------- wire loads
CWMID  VMID  VSS 20f
CWREF  VREF  VSS 10f

.ends pepcap_ref
