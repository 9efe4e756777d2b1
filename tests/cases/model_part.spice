* Model part case
.param part=1
V1 a 0 {part}
