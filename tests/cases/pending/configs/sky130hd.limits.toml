# a limits file, which is no configuration of its own
kind = "models"
