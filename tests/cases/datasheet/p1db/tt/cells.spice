* The cells of bench p1db (test case)
* core, extracted by Magic
.subckt core a b
.ends core
