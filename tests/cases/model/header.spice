* header.spice  Corner header of the model bench's own tests
.option reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
