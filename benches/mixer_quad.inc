* COSQEF mixer quad load
XMquad1 0 outp 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
XMquad2 0 outp 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
XMquad3 0 outn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
XMquad4 0 outn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
