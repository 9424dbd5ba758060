* a transistor with no model
v1 d 0 1.8
m1 d d 0 0 nomodel w=1u l=1u
.control
op
quit
.endc
.end
