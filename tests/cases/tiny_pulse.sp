tiny pulse for the raw reader tests
* The raw reader tests run this deck in a temporary folder
vin in 0 pulse(-1 1 100p 10p 10p 615p 1250p)
rload in 0 1k
.control
set filetype=binary
tran 10p 3n
write tiny_pulse.raw v(in)
set filetype=ascii
write tiny_pulse_ascii.raw v(in)
.endc
.end
