# rutile_lna measurement package
