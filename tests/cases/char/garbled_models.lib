* a kit library whose tt section holds a line the model reader cannot take
.lib tt
.param corner_factor=1
.incldue continuous/models_fet.spice
.endl tt
