// Characterisation
