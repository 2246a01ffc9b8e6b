# Spirals beside lres: the fewest turns on wider tracks, more turns on
# narrower ones, and tracks and spacing at the TopMetal2 rule around the
# least diameter that they allow, each drawn and extracted as the kit's
# inductor3
package require tauvane

tauvane::spiral lres_two -turns 2 -width 10 -spacing 2.5 -diameter 160
tauvane::spiral lres_six -turns 6 -width 6 -spacing 2 -diameter 100
tauvane::spiral lres_least -turns 4 -width 2 -spacing 2 -diameter 44.64
