a deck that reports an error
V1 a 0 dc 1
X1 a 0 nocell
.control
op
echo punvar: run complete
.endc
.end
