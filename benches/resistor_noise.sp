nitro-notch thermal noise of one 40.2 kohm res_high_po under the sign-off models
vb a 0 dc 0.9 ac 1
xr a b 0 sky130_fd_pr__res_high_po w=1.41 l=173.37
rload b 0 1e12

.control
set num_threads=1
noise v(b) vb lin 2 1.99meg 2.01meg
setplot noise1
let density_nv = onoise_spectrum[0] * 1e9
echo "noise_nv_rthz = $&density_nv"
setplot const
let thermal = sqrt(4 * 1.380649e-23 * 300.15 * 40207) * 1e9
echo "thermal_nv_rthz = $&thermal"
.endc
.end
