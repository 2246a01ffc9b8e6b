# The bandpass filter, of the cells that designs/primitives.tcl draws
package require tauvane

tauvane::bpf3 filt -f0 1.55e9 -bw 0.05
