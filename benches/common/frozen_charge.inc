* Charge on the integrator input node over Cf, in volts at the output. The node is
* isolated from the RST fall on, so its charge freezes then, with every plate still
* on AGND. The bottom plates are later driven from the rails, which makes their noise
* after that instant irrelevant (bottom-plate sampling).
* cfb starts at the drawn 24 units, and the noise runs replace it by the measured charge gain.
.param cunit={50f*cap_cpara}
.param cfb={24*cunit}
bcharge charge 0 v={3.2p/cfb}*(v(sns)-v(exc)) + {1p/cfb}*v(sns)
+ + {cunit/cfb}*(28*(v(sns)-v(xdut.xref.pfa)) + 28*(v(sns)-v(xdut.xref.pfb)) + 1*(v(sns)-v(xdut.xref.pb0)) + 2*(v(sns)-v(xdut.xref.pb1))
+ + 4*(v(sns)-v(xdut.xref.pb2)) + 8*(v(sns)-v(xdut.xref.pb3)) + 16*(v(sns)-v(xdut.xref.pb4)))
+ + v(sns) - v(vint)
