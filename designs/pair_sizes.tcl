# Pair variants that keep the generator's options clean in DRC and LVS
package require tauvane

tauvane::pair pair_open -dev sg13_lv_nmos -style centroid -dummies 2 -ring ptap
tauvane::pair pair_least -cross -w 2 -fingers 4 -dummies 1
tauvane::pair pair_interdigit -cross -style interdigit -fingers 6 -dummies 3
tauvane::pair pair_bare -cross -dummies 0 -fingers 8 -l 0.2
tauvane::pair pair_long -cross -l 0.4 -fingers 8 -dummies 1
