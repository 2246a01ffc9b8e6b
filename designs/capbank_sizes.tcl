# f0 banks at the edges of their options
package require tauvane

tauvane::capbank capbank_least -bits 1 -w 1.54 -l 1.54 -switchw 1.21 -fingers 1 -switchl 0.13 -pullw 0.78
tauvane::capbank capbank_odd -bits 5 -w 3.3 -l 2.1 -switchw 7.5 -fingers 3 -switchl 0.2 -pullw 2.4
