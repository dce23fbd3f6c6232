mini gain bench
.end
