* drain current of 240 fingers of 5 um at one bias
Xdut drain gate 0 0 wide
Vgate gate 0 dc 0.8
Vdrain drain 0 dc 1.8
.control
op
let id = -i(vdrain)
print id
.endc
.end
