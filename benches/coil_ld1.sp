* Ld1 drawn coil, L and Q at 4 GHz from A with B on VSS

xdut a 0 0 ld1
iprobe 0 a dc 0 ac 1

.control
ac lin 1 4e9 4e9
let z = v(a)
let l_nh = imag(z) / (2 * pi * 4e9) * 1e9
let q = imag(z) / real(z)
echo "l_nh = $&l_nh"
echo "q = $&q"
.endc

.end
