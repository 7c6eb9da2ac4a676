* study cell for tests/study.test
.subckt empty a b
r1 a b 1k
.ends
