* xcp, extracted by Magic
* Nothing but comments
