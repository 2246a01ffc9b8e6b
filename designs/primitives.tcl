# Primitives of the bandpass filter
package require tauvane

tauvane::pair xcp -dev sg13_lv_nmos -cross -style centroid -dummies 2 -ring ptap
tauvane::mirror qdac -ratios {1 2 4 8 16}
tauvane::capbank ftrim -dev cap_cmim -bits 4 -switch sg13_lv_nmos
tauvane::spiral lres -metal TopMetal2 -model pi
