// Ageing rewrite
