* test deck

.include circuits/pixel.spice
.include circuits/column.spice
.include benches/fixture.spice
R1 a 0 1k
.end
