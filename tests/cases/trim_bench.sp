trim test: a bench that prints the code it ran at
.param code=2
vcode level 0 {code}
rcode level 0 1k

.control
op
let code_seen = v(level)
print code_seen
.endc
.end
