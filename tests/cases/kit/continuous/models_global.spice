* Global models
.option scale=1.0u
