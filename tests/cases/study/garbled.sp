* garbled study deck for tests/study.test
this line is no element
.end
