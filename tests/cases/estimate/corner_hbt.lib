* corner library in the kit's layout, few parameters
.LIB hbt_typ
.param vbic_cje = 1.0
.param vbic_re = 1.0
.include model.lib
.ENDL hbt_typ

.LIB hbt_bcs
.param vbic_cje = 0.83
.param vbic_re = 0.73
.include model.lib
.ENDL hbt_bcs

.LIB hbt_wcs
.param vbic_cje = 1.17
.param vbic_re = 1.27
.include model.lib
.ENDL hbt_wcs
