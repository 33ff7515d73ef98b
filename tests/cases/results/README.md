# Case README
before
@RESULTS@
after
