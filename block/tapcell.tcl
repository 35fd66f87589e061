# ov_tap_1 also closes every row. The checkerboard alone leaves up to 39.84 um
# from a row end to the first tap of that row, and LU.b needs 20 um.
tapcell -distance 20 -tapcell_master ov_tap_1 -endcap_master ov_tap_1
