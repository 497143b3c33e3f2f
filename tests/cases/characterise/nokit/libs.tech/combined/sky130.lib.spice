* the made-up kit nokit: a model library whose transistor cards hold no thick-oxide devices
.lib tt
.include continuous/models_fet.spice
.endl tt
