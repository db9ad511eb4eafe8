* junction estimate per fin for every transistor: asej = adej = nfin*aj, psej = pdej = nfin*pj
* one fin's source or drain is tfin 6.5 nm wide and 27 nm long (half the 54 nm gate pitch)
.param aj=1.76e-16 pj=6.7e-8
