//! Groups of items joined pairwise (a union-find): which terminals and which metal pieces form
//! one connected whole.
pub struct Join {
    parent: Vec<usize>,
}

impl Join {
    pub fn new(n: usize) -> Join {
        Join {
            parent: (0..n).collect(),
        }
    }

    pub fn root(&mut self, i: usize) -> usize {
        let mut r = i;
        while self.parent[r] != r {
            r = self.parent[r];
        }
        self.parent[i] = r;
        r
    }

    pub fn join(&mut self, a: usize, b: usize) {
        let (x, y) = (self.root(a), self.root(b));
        self.parent[x] = y;
    }

    /// The groups, each as the indices it holds, in order of their first member.
    pub fn groups(&mut self) -> Vec<Vec<usize>> {
        let mut by_root: std::collections::BTreeMap<usize, Vec<usize>> = Default::default();
        for i in 0..self.parent.len() {
            let r = self.root(i);
            by_root.entry(r).or_default().push(i);
        }
        let mut v: Vec<Vec<usize>> = by_root.into_values().collect();
        v.sort_by_key(|g| g[0]);
        v
    }
}

#[cfg(test)]
mod tests {
    #[test]
    fn joins_chains_and_keeps_strangers_apart() {
        let mut j = super::Join::new(5);
        j.join(0, 2);
        j.join(2, 4);
        assert_eq!(j.groups(), vec![vec![0, 2, 4], vec![1], vec![3]]);
    }
}
