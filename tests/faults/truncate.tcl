# Deliberate test damage for the truncation faults: cut a built file or a
# copied log to two thirds of its length, in the middle of a line
set path [lindex $argv 0]
set size [file size $path]
set channel [open $path r+]
chan truncate $channel [expr {$size * 2 / 3}]
close $channel
