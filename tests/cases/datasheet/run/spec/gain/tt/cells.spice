* The cells of bench gain
* gilbert_core, extracted by Magic
