# Design studies
