* one rail fed from straps 20 um apart, with a 1.3 mA load 4 um from one strap
* the split does not depend on the sheet resistance, which only scales both resistors
.param sheet=0.1 width=0.635
Rnear feed1 load {sheet*4/width}
Rfar load feed2 {sheet*16/width}
V1 feed1 0 0
V2 feed2 0 0
Iload load 0 1.3m
.control
op
print i(V1)/(i(V1)+i(V2)) i(V1)
.endc
.end
