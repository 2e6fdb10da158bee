{#- Supplies and ideal biases of one OTA at a tuned point, for decks that include ota.spice. -#}
vdd vdd 0 {{ vdd }}
vbias vbias 0 {{ vdd }}
vss vss 0 0
vcm vcm 0 {{ vcm }}

* the tuned tail and cascode gates, and the sizing's follower bias
itail vbias itail {{ tail }}
ibp vbp 0 {{ follower_current }}
xbp vbp vbp vbias vbias sg13_lv_pmos w={{ follower_w }}u l={{ follower_l }}u ng=1
vcasn vcasn 0 {{ vcasn }}
{{ vcasp_source }}