* The cells of bench supply
* gilbert_core, extracted by Magic
