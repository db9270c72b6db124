* nodesets of the stand-in filter, in place of the transistor table
.nodeset v(xdut.cbp)=0.39 v(xdut.clp)=0.39 v(xdut.chp)=0.39 v(iin)=0.39 v(xdut.vq)=0.39
