tiny pulse that pauses at one breakpoint
* The bench runner tests run this deck in a temporary folder
vin in 0 pulse(0 1 1n 10p 10p 615p 1250p)
rload in out 1k
cload out 0 10f
.control
stop when time > 2n when v(out) > 0.5
tran 10p 5n
delete all
let pause = time[length(time) - 1]
echo "pause_s $&pause"
resume
.endc
.end
