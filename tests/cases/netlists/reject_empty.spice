* reader rejects: a file with no .subckt (reported on the last line, 2)
.end
