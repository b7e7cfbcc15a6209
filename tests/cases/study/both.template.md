<!-- Study test case: a template with a section of each kit -->
@SKY130_ATTEMPTS@
@SG13G2_ATTEMPTS@
