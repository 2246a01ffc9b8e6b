# Spirals beside lres: the fewest turns on wider tracks, and more turns on
# narrower ones, each drawn and extracted as the kit's inductor3
package require tauvane

tauvane::spiral lres_two -turns 2 -width 10 -spacing 2.5 -diameter 160
tauvane::spiral lres_six -turns 6 -width 6 -spacing 2 -diameter 100
