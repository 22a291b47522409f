* ring_r1, extracted: the ring is the substrate, so no element lands on b
.subckt ring_r1 b
.ends ring_r1
