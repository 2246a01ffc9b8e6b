# Primitives of the bandpass filter
package require tauvane

tauvane::pair xcp -dev sg13_lv_nmos -cross -style centroid -dummies 2 -ring ptap
