* The cells of bench codes
* bias_mirror, extracted by Magic
* band_switch, extracted by Magic
* lna_input, extracted by Magic
* lna_split, extracted by Magic
* cascode_lb, extracted by Magic
* cascode_hb, extracted by Magic
* gain_control
