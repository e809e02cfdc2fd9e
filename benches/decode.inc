* result bits at the end of the run
let last = length(time) - 1
let half = vdd_level/2
let counted = 1*(v(errors0)[last] gt half) + 2*(v(errors1)[last] gt half) + 4*(v(errors2)[last] gt half) + 8*(v(errors3)[last] gt half) + 16*(v(errors4)[last] gt half) + 32*(v(errors5)[last] gt half) + 64*(v(errors6)[last] gt half) + 128*(v(errors7)[last] gt half) + 256*(v(errors8)[last] gt half) + 512*(v(errors9)[last] gt half)
let reads = 1*(v(reads0)[last] gt half) + 2*(v(reads1)[last] gt half) + 4*(v(reads2)[last] gt half) + 8*(v(reads3)[last] gt half) + 16*(v(reads4)[last] gt half) + 32*(v(reads5)[last] gt half)
let done = v(done)[last] gt half
