Pepcap filtered reference INPF at the pair under ten times its gate tunnelling estimate, code 7
*------------------------------------------------------------------------------
* stress_vref.sp    filtered reference INPF at the pair with injected tunnelling current
*------------------------------------------------------------------------------
.param mic_pk=0 mic_ac=0 b0=1 b1=1 b2=1 b3=0
.include benches/channel.inc
.options gmin=1e-15

* test current, ten times the 2.4 fA estimate in cells/pepcap_ota.spice
istress 0 x1.xota.inpf dc 0

.control
set num_threads=1
echo "current node out vdd" > stress.txt
foreach current 0 24f -24f
  alter istress dc = $current
  op
  let node = v(x1.xota.inpf)
  let out = v(out)
  let supply = v(vdd)
  let injected = @istress[dc]
  echo "$&injected $&node $&out $&supply" >> stress.txt
end
.endc
.end
