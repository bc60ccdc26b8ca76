cut_rows

# tapcell spaces the taps of every other row twice as far apart as its distance, so 20 um keeps
# the taps of every row within 40 um of each other.
tapcell -tapcell_master hvtap -endcap_master hvtap -distance 20
