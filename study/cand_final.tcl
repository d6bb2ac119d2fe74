chosen asis
