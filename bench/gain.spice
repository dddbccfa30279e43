Picquad conversion gain, power and start-up

.include bench/gain_body.spice

.end
