* cap corner sections in the kit's format, typed for the model's tests
.LIB cap_typ
.param cap_carea = 1.5E-15
.ENDL cap_typ

.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.ENDL cap_bcs

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.ENDL cap_wcs

.LIB cap_odd
.param cap_carea_norm = 1.5E-15
.ENDL cap_odd
