Coil with and without a strap, driven by 1 A at DC and at 60 GHz
.include ../../cells/coil.sp
i1 0 n1 dc 1 ac 1
x1 n1 0 coil l=50p
i2 0 n2 dc 1 ac 1
x2 n2 0 coil l=50p lstrap=5p rstrap=0.5
.control
set num_threads=1
op
echo "dc1 = $&v(n1)" > coil.txt
echo "dc2 = $&v(n2)" >> coil.txt
ac lin 1 60g 60g
let re1 = real(v(n1))
let im1 = imag(v(n1))
let re2 = real(v(n2))
let im2 = imag(v(n2))
echo "re1 = $&re1" >> coil.txt
echo "im1 = $&im1" >> coil.txt
echo "re2 = $&re2" >> coil.txt
echo "im2 = $&im2" >> coil.txt
.endc
.end
