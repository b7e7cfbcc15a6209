<!-- Study test case: a template with the SKY130 section alone -->
@SKY130_ATTEMPTS@
