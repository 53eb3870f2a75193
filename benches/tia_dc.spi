* TIA DC report
* Control lines, included inside a .control block after tia_twotone.spi.
op
let switch_dc = 1000*abs(i(Vtone2p))
if abs(i(Vtone2n)) > abs(i(Vtone2p))
  let switch_dc = 1000*abs(i(Vtone2n))
end
let ifcm_offset = 1000*((v(ifp) + v(ifn))/2 - v(vcm))
echo "switch_dc_ma = $&switch_dc"
echo "ifcm_offset_mv = $&ifcm_offset"
