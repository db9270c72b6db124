* the stand-in filter discharged
.ic v(xdut.cbp)=0 v(xdut.clp)=0 v(xdut.chp)=0 v(iin)=0 v(xdut.vq)=0
