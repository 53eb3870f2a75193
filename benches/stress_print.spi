* Stress extremes print
* Control lines, included inside a .control block after the last stress update.
echo "vce_max_v = $stress_vce"
echo "vbe_reverse_max_v = $stress_vbe_reverse"
echo "icnx_max_ma = $stress_icnx"
echo "vgs_max_v = $stress_vgs"
