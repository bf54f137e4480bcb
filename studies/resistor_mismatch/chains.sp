* series chains of kit resistors in one mismatch sample
.include chains.spice

.control
set numdgt=10
op
print all
.endc
.end
